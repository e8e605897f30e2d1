badc_cyclic10 datasheet
=======================

badc_cyclic10 converts a differential input of up to +-0.5 V about VCM into a 10-bit code at 100 kS/s, from a 1.1 MHz clock, in SKY130 at 1.8 V (1.7 to 1.9 V, -40 to 85 C). One fully differential 1.5-bit stage is used eleven times a conversion: the SHA samples the input once and then holds each residue, the MDAC doubles it and subtracts D x VREF, and two comparators decide D in {-1, 0, +1} on every pass. The logic adds the eleven decisions into the code with one bit of redundancy, so a comparator may be off by up to VREF/4 without a code error.

All figures here are from the transistor schematic with estimated wire and array parasitics. The layout is not drawn yet, and the behavioural model is not built, so nothing here is extracted or from the model.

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

Each clock period has two phases. p1 follows CLK high and p2 follows CLK low, with a gap of 4.5 to 8.9 ns between them (run: clkgen at the five corners). In p1 the SHA's amplifier stores its offset while its capacitors sample the MDAC output (or VIN, once a conversion), and the MDAC amplifies. In p2 the SHA holds x, the MDAC's amplifier stores its offset while its capacitors sample x, and the comparators decide at pc rising, at least 6.4 ns before p2 ends (run: clkgen), while the SHA still holds. SR latches keep each decision for the next p1, where it selects VREFP, VREFN or VCM for the MDAC's sampling capacitors.

The logic is clocked by p2 rising. A conversion takes 11 periods, and conversions run back to back. DOUT changes once a conversion and holds for 11 periods, VALID rises one period later and falls 5 periods after that, so DOUT can be taken at VALID rising or anywhere while VALID is high. VALID rises 13 periods after the end of the sample. The first conversion after RST_N rises is not flagged.

For an ideal stage the code is floor(Vin/LSB + 512) with LSB = 2 x VREF / 1024 = 0.977 mV, except that inputs within about 0.12 mV below a code edge may read one code high (the loop's transfer lies 0 to +1 LSB above the ideal one, tests/test_ideal.py). The converter run matches the ideal loop's code on all ten inputs at all five corners (run: conv).

Offset
------

Both amplifiers store their offsets, so what is left is charge injection and the mismatch of the switches and capacitors. The stage's one-pass residue at Vin = 0 with D = 0 is the converter's input-referred offset, because the loop adds the stage's offset with weights 1, 1/2, 1/4 and so on. Over 30 fixed seeds at typical its mean +- 3 sigma lies within -0.21 to +0.17 mV (run: offset). The whole converter at Vin = 0 on the first three of those seeds reads the same first residue to within 0.018 mV (run: conv_offset), so the stage bench stands for the converter. Its code is 512 on all three; on the seed with vos_mv = -0.128 mV the ideal loop fed that offset gives 511, since 1024 x 0.128 mV lies just past the 125 mV threshold of the last decision while the converter's own eleventh sample, -103 mV, does not.

Design notes
------------

Both amplifiers are folded cascodes with switched-capacitor common-mode feedback, 12 uA a side in the input pair for a gm of 174 to 228 uS over the corners (run: mdac_ota), with 0.6 pF across the outputs to set the crossover in the unity-gain phases. The MDAC's capacitors are 2 + 2 units of 250 fF cap_mim_m3_1 a side, in an array with dummy units and a grounded fence, and the comparator clock runs past it under a shield.

Every switch that passes a mid-rail signal has its bodies on its signal terminal (the nfets in deep n-well). With the bodies on the rails such a switch passes about 450 kohm per um of gate at 0.9 V at the slow corner, cold, at 1.7 V (a hand run of one transmission gate, not a committed bench), which stalled settling and cost the loops their phase margin (runs: mdac_settle, sha_loop and mdac_loop at ss_cold before the change). The offset-storage switches are the exception: their bodies follow the output only while they are on and go to the rails when they open, because a body left on the output puts its junction between summing node and output and costs 0.6% of gain a pass (run: conv at 0.45 V, which read 969 against 972 before the change).

Power
-----

The converter draws 0.26 mW at typical (run: power at tt), most of it in the two amplifiers. The reference and common-mode inputs deliver well under 1 uW (run: power), and the threshold ladder draws 0.52 to 0.69 uA (run: comparator). The logic draws no supply in the d_cosim run, and its power in the routed flow is not measured yet, so it is not included.
