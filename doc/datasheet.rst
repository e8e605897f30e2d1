badc_cyclic10 datasheet
=======================

badc_cyclic10 converts a differential input of up to +-0.5 V about VCM into a 10-bit code at 100 kS/s, from a 1.1 MHz clock, in SKY130 at 1.8 V (1.7 to 1.9 V, -40 to 85 C). One fully differential 1.5-bit stage is used eleven times a conversion: the SHA samples the input once and then holds each residue, the MDAC doubles it and subtracts D x VREF, and two comparators decide D in {-1, 0, +1} on every pass. The logic adds the eleven decisions into the code with one bit of redundancy, so a comparator may be off by up to VREF/4 without a code error.

The MDAC core and its OTA are drawn, and every figure here comes from a run that simulated their extraction (capacitance only), with the other blocks as schematics with estimated wire loads. The behavioural model is not built yet, so no figure here is from the model.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V
   * - VINP, VINN
     - analog in
     - input, VCM +- 0.25 V each (1.0 Vpp differential)
   * - VREFP, VREFN
     - analog in
     - 1.15 V and 0.65 V, decoupled on chip by about 20 pF each
   * - VCM
     - analog in
     - 0.9 V, decoupled on chip by about 20 pF
   * - CLK
     - digital in
     - 1.1 MHz, 50% duty cycle
   * - RST_N
     - digital in
     - active low; holds DOUT, VALID and the internal state at their reset values
   * - DOUT0 to DOUT9
     - digital out
     - code, offset binary, DOUT9 the most significant bit
   * - VALID
     - digital out
     - one pulse a conversion, 5 clock periods long

Operation
---------

Each clock period has two phases. p1 follows CLK high and p2 follows CLK low, with a gap of 4.5 to 8.9 ns between them (run: clkgen at the five corners). In p1 the SHA's amplifier stores its offset while its capacitors sample the MDAC output (or VIN, once a conversion), and the MDAC amplifies. In p2 the SHA holds x, and the MDAC's amplifier stores its offset while its capacitors sample x. p2e ends the MDAC's offset storage first, and the comparators decide at pc rising, 0.20 to 0.41 ns after p2e falls and at least 6.4 ns before p2 ends (run: clkgen), so the MDAC has sampled and the SHA still holds. The whole converter shows the same order, pc 0.18 ns or more after p2e (run: conv). SR latches keep each decision for the next p1, where it selects VREFP, VREFN or VCM for the MDAC's sampling capacitors.

The logic is clocked by p2 rising. A conversion takes 11 periods, and conversions run back to back. DOUT changes once a conversion and holds for 11 periods, VALID rises one period later and falls 5 periods after that, so DOUT can be taken at VALID rising or anywhere while VALID is high. VALID rises 13 periods after the end of the sample. RST_N clears the logic at once, and its release passes two flip-flops clocked by p2, so a release close to a p2 edge cannot leave the sequencer and the correction a cycle apart. The first conversion after RST_N rises is flagged like every other, because both amplifiers store their offsets in their own phases between the release and the first sample, and the bias has settled long before. With RST_N held low for the first half period of the converter run, the first sample ends 4 periods in and its code is flagged at 15.47 us (run: conv). From a 1 us supply ramp with RST_N released one period after the ramp, the first code at 0.15 V comes at 17.28 us and equals the ideal loop's 665 (run: power). RST_N needs no low time after the supply reaches 1.7 V, since a release at that instant still gives 665 as the first code, both 0.944 us into the ramp at tt and at the end of the ramp at ss_cold, where the supply is 1.7 V (runs: power at tt and at ss_cold with its release parameter set to 0.944 and 1.0 us).

For an ideal stage the code is floor(Vin/LSB + 512) with LSB = 2 x VREF / 1024 = 0.977 mV, except that inputs within about 0.12 mV below a code edge may read one code high (the loop's transfer lies 0 to +1 LSB above the ideal one, tests/test_ideal.py). The converter codes the ten inputs within 1 LSB of the ideal loop at all five corners (run: conv). Inputs beyond the range code 1023 or 0, and a conversion right after one at +-0.8 V is within 1 LSB (run: over_range).

Offset
------

Both amplifiers store their offsets, so what is left is charge injection and the mismatch of the switches and capacitors. The stage's one-pass residue at Vin = 0 with D = 0 is the converter's input-referred offset, because the loop adds the stage's offset with weights 1, 1/2, 1/4 and so on. Over 30 fixed seeds at typical its mean +- 3 sigma lies within -0.188 to +0.181 mV, a mean of -0.004 mV (run: offset). The first drawn core added +0.17 mV to the mean, through clocks that reached one summing node more than the other, which mirroring its halves removed. The whole converter at Vin = 0 on the first three of those seeds reads the same first residue to within 0.010 mV (run: conv_offset, whose converter run reuses device evaluations within the Newton tolerance and the offset deck does not), so the stage bench stands for the converter, and its code equals the ideal loop's for an input of that offset on all three seeds.

Design notes
------------

Both amplifiers are folded cascodes with switched-capacitor common-mode feedback, 12 uA a side in the input pair for a gm of 167 to 223 uS over the corners on the drawn OTA (run: mdac_ota), with 0.6 pF across the outputs to set the crossover in the unity-gain phases. Their gain is 73.4 dB at worst (ss_hot) and 78.7 dB at typical (runs: sha_ota, mdac_ota).

The MDAC's capacitors are 2 + 2 units of 250 fF cap_mim_m3_1 a side, common-centroid in a 6 x 4 array whose ring of dummies and grounded fences on every metal give each unit the same surroundings. The comparator clock runs along the array's bottom edge under a met2 shield, and the summing-node routes cross it there, mirrored, so that the extraction finds no capacitance from the route to either summing node and the clock moves no residue (run: mdac_coupling). The wiring between each output and its summing node, 0.25 fF in all, would make the gain of two 0.045% low, and a small csp plate under each summing-node route restores it, so the ratio error was 0.006 to 0.009% over the corners on the first drawn core. The mirrored OTA entry adds wiring between each output and its summing node, so the gain of two is now 0.017 to 0.023% low (run: mdac_ratio), well inside the 0.05% limit, and the compensation plate has not been resized for it. The reference gain C_dac / C_fb is 1.0002 to 1.0003, a full-scale error that costs no linearity. The MDAC settles to 0.220 mV in 350 ns at ss_cold, with tau 46.3 ns (run: mdac_settle). doc/layout.png shows the core: the array on top, the two mirrored switch halves with their deep n-well pockets either side of the OTA, and the supply, clock and reference bus below.

Every switch that passes a mid-rail signal has its bodies on its signal terminal while it conducts (the nfets in deep n-well) and on its rails while it is open. With the bodies on the rails such a switch passes about 450 kohm per um of gate at 0.9 V at the slow corner, cold, at 1.7 V (a hand run of one transmission gate, not a committed bench), which stalled settling and cost the loops their phase margin. A body left on its signal while open puts a junction between two nodes that can be far apart: on the offset-storage switches it cost 0.6% of gain a pass (run: conv at 0.45 V, which read 969 against 972 before they were switched), and on the residue switches an over-range residue forward-biased them against the bottom plates that follow VIN, so that -0.45 V after +0.8 V coded 89 against 51 (design review, R28). The over-range run now codes that pair right at every corner (run: over_range). Each body now follows its signal through a small switch of its own and goes to its rail through another.

Symmetry of the core
--------------------

The two halves of the core are mirror images down to the OTA's pins, so that a parasitic reaches one summing node as it reaches the other and leaves no offset. tools/coupling_table.py reads the flat extractions of the OTA and the core and pairs every net of one half with its mirror. A net of one half must couple to a member of a differential pair as its mirror net couples to the other member, and a shared net (clocks, vcm, rails, bias, cmo and cmi) must couple to both members alike. The limit is 10 aF, or 5 aF for a clock. vrefp and vrefn count as mirror nets. Out of 330 comparisons, 2 are outside their limit, by 15.8 aF at most. The table gives the clocks' couplings to the summing nodes, the outputs' capacitance to vss, the two comparisons outside their limit and those that were outside it before the last changes to the drawing (run: coupling_table on the core's extraction). clkc couples to neither summing node.

.. list-table::
   :header-rows: 1

   * - Cell
     - Coupling
     - Mirror
     - aF
     - Mirror, aF
     - Limit, aF
   * - mdac_core
     - p1 to smp
     - p1 to smn
     - 180.8
     - 180.8
     - 5
   * - mdac_core
     - p1b to smp
     - p1b to smn
     - 134.0
     - 134.0
     - 5
   * - mdac_core
     - p2 to smp
     - p2 to smn
     - 302.0
     - 302.0
     - 5
   * - mdac_core
     - p2b to smp
     - p2b to smn
     - 109.1
     - 109.1
     - 5
   * - mdac_core
     - p2e to smp
     - p2e to smn
     - 313.6
     - 313.6
     - 5
   * - mdac_core
     - p2eb to smp
     - p2eb to smn
     - 306.4
     - 306.4
     - 5
   * - ota_fc
     - outp to vss
     - outn to vss
     - 9006.0
     - 8997.6
     - 10
   * - ota_fc
     - inp to vss
     - inn to vss
     - 2298.8
     - 2283.8
     - 10
   * - ota_fc
     - sink_p to ibias
     - sink_n to ibias
     - 879.3
     - 878.3
     - 10
   * - ota_fc
     - sink_p to vss
     - sink_n to vss
     - 2142.3
     - 2145.5
     - 10
   * - mdac_core
     - outp to vss
     - outn to vss
     - 8827.9
     - 8825.4
     - 10
   * - mdac_core
     - smp to vss
     - smn to vss
     - 46736.4
     - 46720.6
     - 10
   * - mdac_core
     - cmo to smp
     - cmo to smn
     - 272.4
     - 279.4
     - 10
   * - mdac_core
     - the OTA's reset_b to smp
     - reset_b to smn
     - 249.5
     - 244.2
     - 10
   * - mdac_core
     - vcm to vrefp
     - vcm to vrefn
     - 8727.4
     - 8725.1
     - 10

XMB0, the ibias diode, had no partner in the other half, and ibias and vss reached sink_p and sink_n 11 aF apart, in both cells. XMB7, a dummy of the same size with drain and source on vss, now stands opposite it. The load capacitors' crossings run on met3, so outp couples 264.8 aF to smp and outn 260.2 aF to smn. In the core, outn's crossing lies under the csp and csn risers while outp's faces the OTA's top vss line, which gave outp 35 aF more to vss, and a grounded bar over outn's crossing now brings the two within 2.5 aF. The drops of vcm and vrefp now run clear across vrefn's track, and the shield under each summing node's entry over the band's outer switches now reaches 1.2 um above the entry. What is left is inp's 15.0 aF more to vss than inn in the OTA, which smp carries into the core (15.8 aF). It is capacitance to ground, which the loop gain divides down, and its cause is not traced yet. Over the 30 seeds the offset's mean +- 3 sigma now lies within -0.188 to +0.181 mV, a mean of -0.004 mV against +0.17 mV on the first drawn core (run: offset at tt through signoff/badc_cyclic10.toml). XMB7 moves every later device's mismatch draw, so these seeds are not the draws of the earlier -0.237 to +0.249 mV.

Power
-----

The converter draws 0.256 mW at typical (run: power at tt), most of it in the two amplifiers. The reference and common-mode inputs deliver well under 1 uW (run: power), and the threshold ladder draws 0.52 to 0.69 uA (run: comparator). The logic draws no supply in the d_cosim run, and its power in the routed flow is not measured yet, so it is not included.
