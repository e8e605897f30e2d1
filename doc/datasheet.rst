badc_cyclic10 datasheet
=======================

badc_cyclic10 converts a differential input of up to +-0.5 V about VCM into a 10-bit code at 100 kS/s, from a 1.1 MHz clock, in SKY130 at 1.8 V (1.7 to 1.9 V, -40 to 85 C). One fully differential 1.5-bit stage is used eleven times a conversion: the SHA samples the input once and then holds each residue, the MDAC doubles it and subtracts D x VREF, and two comparators decide D in {-1, 0, +1} on every pass. The logic adds the eleven decisions into the code with one bit of redundancy, so a comparator may be off by up to VREF/4 without a code error.

The MDAC core and its OTA are drawn, and every transistor figure here comes from a run that simulated their extraction (capacitance only), with the other blocks as schematics with estimated wire loads. The dynamic figures (SNDR, ENOB, INL) come from the behavioural model in model/, whose parameters the model bench measures on the same extraction at each corner in the same run. Each figure names its run, and the results table says which kind it is.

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

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
   * - Supply
     - 1.7 to 1.9 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 1.1 MHz (11 periods a conversion, 100 kS/s), edges of 1 ns through 50 ohm
   * - References
     - VREFP 1.15 V, VREFN 0.65 V and VCM 0.9 V, each through 100 ohm or less
   * - Input source
     - 1 kohm or less in each input
   * - Process corners simulated
     - tt at 1.8 V and 27 C; ss at 1.7 V and -40 and 85 C; ff at 1.9 V and -40 and 85 C

Results
-------

Every figure below is from the clean-clone CI run named in the README, except where a run of its own is named. "Extracted" means transistors with the drawn core's extraction, "model" the behavioural model with the corner's parameters from the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - Worst corner
     - Kind
     - Run
   * - SNDR at fin = 2039/4096 fs, -0.5 dBFS
     - >= 56 dB
     - 58.1 dB
     - 57.4 dB (ff_hot)
     - model
     - model
   * - ENOB
     -
     - 9.36
     - 9.24 (ff_hot)
     - model
     - model
   * - INL, best fit
     - within 0.5 LSB (stretch)
     - 0.34 LSB
     - 0.35 LSB (ff_hot)
     - model
     - model
   * - Input-referred noise (estimate)
     - 200 uVrms (design target)
     - 290 uVrms
     - 344 uVrms (ff_hot)
     - model, from .noise
     - model
   * - Code error on ten DC inputs
     - <= 2 LSB
     - 0 LSB
     - 1 LSB
     - extracted
     - conv
   * - Model against transistor codes, ten DC inputs
     - <= 1 LSB
     - 0 LSB
     - 1 LSB
     - model and extracted
     - conv
   * - Offset, mean +- 3 sigma, 30 seeds
     - within +-3 mV
     - -0.233 to +0.275 mV
     - (tt only)
     - extracted
     - offset
   * - Supply and reference power
     - <= 0.6 mW
     - 0.257 mW
     - (tt only)
     - extracted
     - power
   * - MDAC OTA gain
     - >= 72 dB
     - 78.5 dB
     - 76.7 dB (ss_hot)
     - extracted
     - mdac_ota
   * - MDAC OTA gain in place, every switch on its nodes
     - >= 72 dB
     - 78.5 dB
     - 76.7 dB (ss_hot)
     - extracted
     - mdac_loop
   * - MDAC settling error at 350 ns
     - <= 0.49 mV
     - 0.031 mV
     - 0.160 mV (ss_cold)
     - extracted
     - mdac_settle
   * - Gain-of-two ratio error
     - <= 0.05%
     - 0.023%
     - 0.026% (ff_hot)
     - extracted
     - mdac_ratio

The README's results table holds every row of the specification and the project's own rows.

Dynamic performance
-------------------

The model converts a 4096-point coherent sine at fin = 2039/4096 x fs and -0.5 dBFS, with the noise of every pass drawn from a fixed seed, and reads SNDR from the one-sided FFT with the signal in its own bin and DC left out. Its INL and DNL come from the histogram of a ramp of 16 steps a code over +-0.6 V, best fit. The figures are from the model bench in the clean-clone CI run of d6e1d28 (run: model).

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR
     - SFDR
     - ENOB
     - INL
     - DNL
     - Noise (estimate)
   * - tt
     - 58.12 dB
     - 71.5 dB
     - 9.36
     - 0.34 LSB
     - 0.25 LSB
     - 290 uVrms
   * - ss_cold
     - 58.96 dB
     - 71.5 dB
     - 9.50
     - 0.33 LSB
     - 0.25 LSB
     - 233 uVrms
   * - ss_hot
     - 58.02 dB
     - 71.1 dB
     - 9.34
     - 0.35 LSB
     - 0.25 LSB
     - 296 uVrms
   * - ff_cold
     - 58.48 dB
     - 74.3 dB
     - 9.42
     - 0.25 LSB
     - 0.19 LSB
     - 274 uVrms
   * - ff_hot
     - 57.37 dB
     - 70.8 dB
     - 9.24
     - 0.35 LSB
     - 0.25 LSB
     - 344 uVrms

SNDR is met at every corner with 1.4 dB to spare at the worst, ff_hot, which misses the 58 dB design target by 0.6 dB because its noise is the highest. doc/spectrum.png shows the model's spectrum at ff_hot as it was at 2cc0b46 (57.50 dB), and doc/transfer_inl.png its transfer, INL and DNL there. The INL comes from the static errors of the error budget below, the largest of which is the SHA's hold gain (0.99947 at ff_hot), which scales each pass's residue a little short of two.

doc/transfer_inl.png and doc/settling.png are drawn by tools/plot_datasheet.py from the run folder of the CI run of d6e1d28, and doc/spectrum.png from that of 2cc0b46 and the codes of `make spectrum` there, and doc/layout.png by tools/plot_layout.py from the GDS.

.. image:: transfer_inl.png

.. image:: spectrum.png

The model and the transistors agree on the ten DC inputs within 1 LSB at every corner (run: conv). conv's model half runs the ratio and gain .ac decks, the ladder's operating point and one settling case at the input's own step at the run's corner, and takes the SHA's hold gain, the comparators' offsets and the stage offset as ideal, because their decks take 10 to 40 s each and only the model bench runs them. Where the transistor code is 1 LSB from the ideal loop (-0.05 V at ss_cold), the model gives the ideal code.

`make spectrum`, outside CI, converts a 64-point coherent sine at fin = 31/64 x fs and -0.5 dBFS through the transistor converter at tt and at ff_hot, in four runs of 16 conversions back to back, and prints the SNDR, SFDR and ENOB of the codes beside the model's with that corner's parameters and the ideal loop's on the same 64 samples. The right half of doc/spectrum.png shows the transistor spectra.

.. list-table::
   :header-rows: 1

   * - 64 samples, fin = 31/64 fs, -0.5 dBFS
     - SNDR tt
     - SFDR tt
     - ENOB tt
     - SNDR ff_hot
     - SFDR ff_hot
     - ENOB ff_hot
   * - transistors
     - 61.99 dB
     - 70.3 dB
     - 10.0
     - 60.75 dB
     - 68.4 dB
     - 9.80
   * - model with its noise
     - 58.40 dB
     - 67.1 dB
     - 9.41
     - 57.92 dB
     - 65.0 dB
     - 9.33
   * - model without noise
     - 62.68 dB
     - 69.7 dB
     - 10.12
     - 63.88 dB
     - 67.2 dB
     - 10.32
   * - ideal loop
     - 60.87 dB
     - 68.3 dB
     - 9.82
     - 60.87 dB
     - 68.3 dB
     - 9.82

(runs: `make spectrum` at 2cc0b46, tt and ff_hot, 42.6 and 41.2 s of simulation a conversion, before both amplifiers were widened for headroom and their body switches lengthened, and not run since). A transient run carries no device noise, so the transistor codes compare with the model without noise: they differ by 1 LSB at most on the 64 samples at both corners, and the transistors differ from the ideal loop by 1 LSB at most. A 64-sample record holds about 5 LSB squared of quantization error, so one code 1 LSB off moves its SNDR by up to about 1 dB, and the transistors and the quiet model can read above the ideal loop. The model with its noise reads 4.3 and 6.0 dB under the quiet model, and its 57.92 dB at ff_hot was near the 57.50 dB that the 4096-point record gave at 2cc0b46.

Error budget
------------

The model bench prints each error referred to the input as an rms voltage: each static error alone on an otherwise ideal loop, fitted for gain and offset, and each noise referred through the ideal stage gains (pass k's noise reaches the input with a weight of 2^-(k-1)). The parts add as squares, because they are uncorrelated, to the total that sets the SNDR.

.. list-table::
   :header-rows: 1

   * - Part
     - tt (uVrms)
     - ff_hot (uVrms)
   * - SHA hold gain
     - 56.2
     - 50.6
   * - MDAC ratio
     - 21.2
     - 24.8
   * - Finite OTA gain
     - 24.6
     - 27.4
   * - Incomplete settling
     - 0.6
     - 0.1
   * - Offset (a DC shift, no SNDR cost)
     - 0.0
     - 0.0
   * - Noise of the first sample (kT/C and OTA)
     - 234.3
     - 278.0
   * - Noise of the later passes (kT/C and OTA)
     - 171.2
     - 202.7
   * - Quantization (LSB / sqrt 12)
     - 282.3
     - 282.3
   * - Total
     - 410.0
     - 449.4
   * - SNDR from the budget
     - 58.21 dB
     - 57.42 dB
   * - SNDR of the model's FFT
     - 58.12 dB
     - 57.37 dB

The static errors take under 0.1 dB of SNDR. Noise and quantization set it.

Noise
-----

The noise is an estimate from .noise of each phase's network at its operating point, integrated from a tenth of the clock rate (110 kHz) to 100 GHz. The lower end is an assumption: the offset storage of every cycle removes most of the amplifiers' noise below the clock rate, and the integral counts the flicker noise above 110 kHz in full. The parts at tt, each referred to the sampled node:

.. list-table::
   :header-rows: 1

   * - Phase
     - kT/C (uVrms)
     - OTA (uVrms)
     - Total (uVrms)
   * - SHA sampling VIN (p1)
     - 69
     - 136
     - 152
   * - MDAC sampling x (p2)
     - 55
     - 169
     - 178
   * - SHA sampling the residue (p1)
     - 61
     - 229
     - 237

Referred to the input, the total is 290 uVrms at tt (kT/C 100, OTA 272) and 233 to 344 uVrms over the corners, the highest at ff_hot (run: model). The folding sources were widened for headroom at 1.7 V and 85 C, which raised their gm and so their noise, by about 4 uVrms at tt. That misses the plan's target of 200 uVrms. The amplifiers' noise dominates, with flicker noise a large share of it, so a larger input pair or a higher lower end of the integral, if the offset storage supports one, is where the next 1 dB would come from.

Source impedances
-----------------

The references and VCM reach the core through rs_ref = 100 ohm in every bench, and the MDAC sees VREF = 499.87 mV at tt, 0.13 mV under the source (run: conv, averaged over the last conversion). That costs 0.13 LSB at full scale. With more source impedance the drop grows in proportion, and the code at 0.45 V moves with it:

.. list-table::
   :header-rows: 1

   * - rs_ref
     - VREF at the MDAC
     - Code at 0.45 V (ideal 972)
     - Model code
   * - 100 ohm
     - 499.87 mV
     - 972
     - 972
   * - 1 kohm
     - 498.69 mV
     - 973
     - 973
   * - 3 kohm
     - 496.15 mV
     - 975
     - 975

(run: conv at tt and 0.45 V with rs_ref of 100, 1000 and 3000 ohm, `signoff sim --at`, at 631c6c4). The drop is 1.3 uA times rs_ref, so a reference source of up to 1 kohm costs about 1 LSB at full scale. The input is sampled through rs_in = 1 kohm in every bench, and every code there is within 1 LSB of the ideal loop.

Operation
---------

Each clock period has two phases. p1 follows CLK high and p2 follows CLK low, with a gap of 4.5 to 8.9 ns between them (run: clkgen at the five corners). In p1 the SHA's amplifier stores its offset while its capacitors sample the MDAC output (or VIN, once a conversion), and the MDAC amplifies. In p2 the SHA holds x, and the MDAC's amplifier stores its offset while its capacitors sample x. p2e ends the MDAC's offset storage first, and the comparators decide at pc rising, 0.20 to 0.41 ns after p2e falls and at least 6.4 ns before p2 ends (run: clkgen), so the MDAC has sampled and the SHA still holds. The whole converter shows the same order, pc 0.18 ns or more after p2e (run: conv). SR latches keep each decision for the next p1, where it selects VREFP, VREFN or VCM for the MDAC's sampling capacitors.

The logic is clocked by p2 rising. A conversion takes 11 periods, and conversions run back to back. DOUT changes once a conversion and holds for 11 periods, VALID rises one period later and falls 5 periods after that, so DOUT can be taken at VALID rising or anywhere while VALID is high. VALID rises 13 periods after the end of the sample. RST_N clears the logic at once, and its release passes two flip-flops clocked by p2, so a release close to a p2 edge cannot leave the sequencer and the correction a cycle apart. The first conversion after RST_N rises is flagged like every other, because both amplifiers store their offsets in their own phases between the release and the first sample, and the bias has settled long before. With RST_N held low for the first half period of the converter run, the first sample ends 4 periods in and its code is flagged at 15.47 us (run: conv). From a 1 us supply ramp with RST_N released one period after the ramp, the first code at 0.15 V comes at 17.28 us and equals the ideal loop's 665 (run: power). RST_N needs no low time after the supply reaches 1.7 V, since a release at that instant still gives 665 as the first code, both 0.944 us into the ramp at tt and at the end of the ramp at ss_cold, where the supply is 1.7 V (runs: power at tt and at ss_cold with its release parameter set to 0.944 and 1.0 us).

For an ideal stage the code is floor(Vin/LSB + 512) with LSB = 2 x VREF / 1024 = 0.977 mV, except that inputs within about 0.12 mV below a code edge may read one code high (the loop's transfer lies 0 to +1 LSB above the ideal one, tests/test_ideal.py). The converter codes the ten inputs within 1 LSB of the ideal loop at all five corners (run: conv). Inputs beyond the range code 1023 or 0, and a conversion right after one at +-0.8 V is within 1 LSB (run: over_range).

Offset
------

Both amplifiers store their offsets, so what is left is charge injection and the mismatch of the switches and capacitors. The stage's one-pass residue at Vin = 0 with D = 0 is the converter's input-referred offset, because the loop adds the stage's offset with weights 1, 1/2, 1/4 and so on. Over 30 fixed seeds at typical its mean +- 3 sigma lies within -0.233 to +0.275 mV, a mean of +0.021 mV (run: offset). The first drawn core added +0.17 mV to the mean, through clocks that reached one summing node more than the other, which mirroring its halves removed. The whole converter at Vin = 0 on the first three of those seeds reads the same first residue to within 0.032 mV (run: conv_offset, whose converter run reuses device evaluations within the Newton tolerance and the offset deck does not), so the stage bench stands for the converter, and its code equals the ideal loop's for an input of that offset on all three seeds.

Design notes
------------

Both amplifiers are folded cascodes with switched-capacitor common-mode feedback, 12 uA a side in the input pair for a gm of 167 to 223 uS over the corners on the drawn OTA (run: mdac_ota), with 0.6 pF across the outputs to set the crossover in the unity-gain phases. In the MDAC's offset storage the storage switches and the summing node's 1 pF make that loop's second pole, so they are 2/4 um: the crossover is highest at slow transistors, -40 C and 1.7 V with low passives, where the bias is raised, and the loop keeps 74.3 deg there (signoff/badc_cyclic10_crossings.toml). Their gain is 76.7 dB at worst (ss_hot) and 78.5 dB at typical over +-0.5 V of differential output (runs: sha_ota, mdac_ota). In place, with every switch of the stage on its nodes, each amplifier keeps the same gain within 0.01 dB (runs: sha_loop, mdac_loop, which read the offset-storage loop at 1 Hz), because the body switches on the amplifier nodes are 1 um long, and an open 0.15 um body switch with 0.9 V across it leaked enough at ff_hot to take the gain in place to 70.2 dB. The upper output end, 1.15 V, leaves 0.55 V at 1.7 V, and the bias current is highest at 85 C with low resistance (7.1 to 7.4 uA against 5.1 uA at tt). The folding sources (66/2 um and 30/2 um) and the pfet cascodes (36/0.75 um) are sized for that corner, and the cascode bias diode splits the headroom as about 0.33 V on the sources and 0.22 V on the cascodes there, so the gain stays at 74.1 to 75.9 dB where the ranges cross at 1.7 V and 85 C (signoff/badc_cyclic10_crossings.toml, doc/crosscorners.rst).

The MDAC's capacitors are 2 + 2 units of 250 fF cap_mim_m3_1 a side, common-centroid in a 6 x 4 array whose ring of dummies and grounded fences on every metal give each unit the same surroundings. The comparator clock runs along the array's bottom edge under a met2 shield, and the summing-node routes cross it there, mirrored, so that the extraction finds no capacitance from the route to either summing node and the clock moves no residue (run: mdac_coupling). The wiring between each output and its summing node, 0.25 fF in all, would make the gain of two 0.045% low, and a small csp plate under each summing-node route restores it, so the ratio error was 0.006 to 0.009% over the corners on the first drawn core. The mirrored OTA entry adds wiring between each output and its summing node, and the 2/4 um offset-storage switches add capacitance between them, so the gain of two is now 0.018 to 0.026% low (run: mdac_ratio), well inside the 0.05% limit, and the compensation plate has not been resized for it. The reference gain C_dac / C_fb is 1.0002 to 1.0003, a full-scale error that costs no linearity. The MDAC settles to 0.160 mV in 350 ns at ss_cold, with tau 45.1 ns (run: mdac_settle, doc/settling.png, which shows the full-scale residues at tt and ss_cold). doc/layout.png shows the core: the array on top, the two mirrored switch halves with their deep n-well pockets either side of the OTA, and the supply, clock and reference bus below.

.. image:: settling.png

.. image:: layout.png

Every switch that passes a mid-rail signal has its bodies on its signal terminal while it conducts (the nfets in deep n-well) and on its rails while it is open. With the bodies on the rails such a switch passes about 450 kohm per um of gate at 0.9 V at the slow corner, cold, at 1.7 V (a hand run of one transmission gate, not a committed bench), which stalled settling and cost the loops their phase margin. A body left on its signal while open puts a junction between two nodes that can be far apart: on the offset-storage switches it cost 0.6% of gain a pass (run: conv at 0.45 V, which read 969 against 972 before they were switched), and on the residue switches an over-range residue forward-biased them against the bottom plates that follow VIN, so that -0.45 V after +0.8 V coded 89 against 51 (design review, R28). The over-range run now codes that pair right at every corner (run: over_range). Each body now follows its signal through a small switch of its own and goes to its rail through another.

Symmetry of the core
--------------------

The two halves of the core are mirror images down to the OTA's pins, so that a parasitic reaches one summing node as it reaches the other and leaves no offset. tools/coupling_table.py reads the flat extractions of the OTA and the core and pairs every net of one half with its mirror. A net of one half must couple to a member of a differential pair as its mirror net couples to the other member, and a shared net (clocks, vcm, rails, bias, cmo and cmi) must couple to both members alike. The limit is 10 aF, or 5 aF for a clock. vrefp and vrefn count as mirror nets. Out of 332 comparisons, 3 are outside their limit, by 15.7 aF at most. The table gives the clocks' couplings to the summing nodes, the outputs' capacitance to vss, the three comparisons outside their limit and those that were outside it before the last changes to the drawing (run: coupling_table on the core's extraction). clkc couples to neither summing node.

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
     - 109.3
     - 109.3
     - 5
   * - mdac_core
     - p2e to smp
     - p2e to smn
     - 260.7
     - 260.7
     - 5
   * - mdac_core
     - p2eb to smp
     - p2eb to smn
     - 302.0
     - 302.0
     - 5
   * - ota_fc
     - outp to vss
     - outn to vss
     - 8994.6
     - 8986.2
     - 10
   * - ota_fc
     - inp to vss
     - inn to vss
     - 2795.0
     - 2781.5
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
     - 2141.1
     - 2145.5
     - 10
   * - mdac_core
     - outp to vss
     - outn to vss
     - 8816.5
     - 8814.0
     - 10
   * - mdac_core
     - smp to vss
     - smn to vss
     - 46975.4
     - 46961.1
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
     - 8843.3
     - 8841.1
     - 10
   * - mdac_core
     - vss to vrefp
     - vss to vrefn
     - 15919.4
     - 15935.1
     - 10

XMB0, the ibias diode, had no partner in the other half, and ibias and vss reached sink_p and sink_n 11 aF apart, in both cells. XMB7, a dummy of the same size with drain and source on vss, now stands opposite it. The load capacitors' crossings run on met3, so outp couples 264.8 aF to smp and outn 260.2 aF to smn. In the core, outn's crossing lies under the csp and csn risers while outp's faces the OTA's top vss line, which gave outp 35 aF more to vss, and a grounded bar over outn's crossing now brings the two within 2.5 aF. The drops of vcm and vrefp now run clear across vrefn's track, and the shield under each summing node's entry over the band's outer switches now reaches 1.2 um above the entry. What is left is inp's 13.5 aF more to vss than inn in the OTA, which smp carries into the core (14.3 aF), and vrefn's 15.7 aF more to vss than vrefp, which appeared when the OTA grew and the core above it with it (doc/failures.rst). The first is capacitance to ground, which the loop gain divides down, and its cause is not traced yet. The second sits on the references, which their sources and decoupling hold, so it moves no charge on a summing node. Over the 30 seeds the offset's mean +- 3 sigma now lies within -0.233 to +0.275 mV, a mean of +0.021 mV against +0.17 mV on the first drawn core (run: offset at tt through signoff/badc_cyclic10.toml). XMB7 moves every later device's mismatch draw, so these seeds are not the draws of the earlier -0.237 to +0.249 mV.

Power
-----

The converter draws 0.257 mW at typical, averaged over two conversions after the first VALID (run: power at tt). The breakdown by source:

.. list-table::
   :header-rows: 1

   * - Source
     - Power
     - Run
   * - VDD, the analog blocks and clocks
     - 0.2563 mW
     - power (vdd_mw)
   * - VREFP, VREFN and VCM
     - 0.31 uW
     - power (refs_uw)
   * - Logic, routed, at the flow's default activity
     - 4.5 uW (ss, -40 C, 1.60 V) to 11.2 uW (ff, 100 C, 1.95 V, 4.0 uW of it leakage)
     - logic_flow (report_power of the finished block)
   * - Threshold ladder, inside the VDD figure
     - 0.52 to 0.69 uA
     - comparator

Most of the VDD figure is the two amplifiers and the bias. The logic draws no supply in the d_cosim run, so its flow power is added beside the transistor figure, about 0.27 mW in all at typical.

A conversion in steady operation costs 2.57 nJ (0.257 mW for 10 us). The first conversion after wake-up, from RST_N rising to the first VALID, takes 15.37 us and 3.95 nJ, because the release waits two synchronizer edges and the first sample waits for the next p1 (run: power at tt, wake_energy_nj). RST_N needs no low time after the supply reaches 1.7 V (Operation, above).

The Walden figure of merit, P / (2^ENOB x fs), is 3.9 pJ a conversion step at typical (0.257 mW, ENOB 9.37 from the model at tt) and 4.4 pJ with the logic's fast-corner power and the worst ENOB (0.268 mW, 9.24 at ff_hot). The 12-bit algorithmic converter of the first reference document (A 12b 200KHz 0.52mA 0.47mm² Algorithmic A/D Converter for MEMS Applications, section IV and Table 2) gives 55 dB SNDR (ENOB 8.84) at 0.94 mW and 200 kS/s, which is 10.2 pJ a step, measured on silicon with its references on chip. This block's figure is simulated and leaves out the references, which the SoC supplies.
