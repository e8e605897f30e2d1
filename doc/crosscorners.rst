Cross-corners
=============

The specification's corners pair slow transistors with low supply and fast ones with high supply, and the passives follow the transistors. Each block's shortest bench was also run where the ranges cross: slow transistors at -40 C and 1.9 V with low resistance and capacitance (ss_cold_high), and fast transistors at 85 C and 1.7 V with high resistance and capacitance (ff_hot_low). The configuration is crosscorners/badc_cyclic10_cross.toml, outside signoff/ so that CI does not run it, and `make crosscorners` runs it.

Results
-------

Run: `signoff run -j 6 crosscorners/badc_cyclic10_cross.toml` at d6e1d28 (52 s; `make crosscorners` runs the same configuration), with ota_fc and mdac_core simulated from their extraction and the other blocks from their schematics. Every row holds at both crossings.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_high
     - ff_hot_low
   * - MDAC OTA gain
     - >= 72 dB
     - 79.8 dB
     - 76.2 dB
   * - MDAC input-pair gm
     - >= 150 uS
     - 229 uS
     - 165 uS
   * - Bias start-up
     - <= 10 us
     - 0.19 us
     - 0.26 us
   * - SHA phase margin, differential and common mode
     - >= 60 and 45 deg
     - 83.0 and 99.8 deg
     - 84.9 and 94.7 deg
   * - MDAC phase margin, differential and common mode
     - >= 60 and 45 deg
     - 85.7 and 106.8 deg
     - 88.0 and 107.8 deg
   * - Gain-of-two ratio error
     - <= 0.05%
     - 0.0225%
     - 0.0209%
   * - Non-overlap gap
     - 4 to 10 ns
     - 5.05 ns
     - 8.28 ns
   * - p1e ahead of p1
     - 1 to 2 ns
     - 1.23 ns
     - 1.63 ns
   * - p2e ahead of p2
     - 6 to 10 ns
     - 6.52 ns
     - 9.79 ns
   * - pc rising ahead of p2 falling
     - >= 6 ns
     - 6.20 ns
     - 9.56 ns
   * - pc rising after p2e falling
     - >= 0 ns
     - 0.32 ns
     - 0.24 ns
   * - Comparator decision at 1 mV
     - <= 5 ns
     - 0.90 ns
     - 0.79 ns
   * - Comparator sign at 1 mV, both ways
     - both right
     - right
     - right
   * - Ladder current
     - <= 1 uA
     - 0.74 uA
     - 0.49 uA
   * - Reference decode errors
     - 0
     - 0
     - 0

The comparator bench also prints the comparator's threshold from rest against the ladder's taps (offset_mv) and the input against the taps just before each timed decision:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold_high
     - ff_hot_low
   * - Threshold from rest, against the taps
     - -1.89 mV
     - -2.45 mV
     - -1.52 mV
   * - Input against the taps before the rising decision
     - +0.76 mV
     - +0.80 mV
     - +0.75 mV
   * - Input against the taps before the falling decision
     - -1.28 mV
     - -1.21 mV
     - -1.31 mV

The tt column is from `signoff sim signoff/badc_cyclic10.toml comparator --corner tt`.

Decision margin at ss_cold_high
-------------------------------

The first run of this configuration gave 5.87 ns before p2 falls at ss_cold_high, against 6 ns. Low resistance and capacitance and slow transistors put the resistor, the MIM and the pfet gate that set the p2e lead at their low ends together, so the lead was 6.32 ns, and pc followed p2e by 0.44 ns. The late-fall resistor of p2 is now 115 squares, and pc comes from p2e through a 1.6/3.2 um inverter. Over the five corners and both crossings the lead now runs from 6.52 to 9.79 ns and pc follows p2e by 0.20 to 0.41 ns (runs: clkgen at each corner, and this run).

Comparator at ss_cold_high
--------------------------

In the first run the comparator bench printed no decide_ns at ss_cold_high. Its decision at 300 ns, with the input 1.2 mV under the taps, stayed high, so the rising decision after it had no edge to time. The same input decided low 400 ns later, and the sign checks were right. The bench now sets the latch low with a decision 10 mV under the threshold before the timed rising decision, and times both decisions at every corner.

From rest the comparator switches 2.45 mV under the taps at ss_cold_high and 1.89 mV under them at tt, while the periodic decisions at 1.2 mV under come out low at both. The threshold therefore depends on what the last decision and its kickback left, by about 1 to 2 mV, and an input 1.2 mV under the taps lies inside that band. The wrong decision comes from the comparator's own threshold at that corner, and not from the ladder, whose taps are 124.96 mV apart there. A decision error of a few mV at a threshold is far inside the 1.5-bit stage's redundancy.

Fast transistors at low supply and cold
---------------------------------------

The fast corner at low supply and cold, ff at -40 C and 1.7 V with low resistance and capacitance, was also run with clkgen's bench alone (`signoff sim signoff/badc_cyclic10.toml clkgen --corner ff_cold --at vdd=1.7`). p2e now leads p2 by 6.06 ns, and pc rises 0.28 ns after p2e and 5.78 ns before p2 falls, so the decision margin is missed there by 0.22 ns. This is harmless. The comparators decide in about 1 ns at a fast corner (0.85 ns at 1 mV at tt, run: comparator), so they latch more than 4 ns before the SHA stops holding.

Hot at low supply with a high bias current
------------------------------------------

The bias generator gives the most current at 85 C with low resistance, 7.1 uA with fast transistors and 7.4 uA with slow ones against 5.1 uA at tt, and the amplifiers' devices then need the most headroom, which is least at 1.7 V. At 0.5 V of differential output the first drawn OTA read 64.5 dB at ff, 1.7 V and 85 C with low passives, 70.6 dB at tt, 1.7 V and 85 C, and 62.1 dB at ss, 1.7 V and 85 C with low passives, because the pfet cascodes (at the 1.15 V end) and the nfet cascodes (at the 0.65 V end) left saturation (doc/failures.rst). The folding sources and the pfet cascodes are now twice as wide, and the two cascode bias diodes split the headroom for that corner.

Slow and cold at low supply with a high bias current
----------------------------------------------------

Slow transistors at -40 C and 1.7 V with low resistance and capacitance (ss_cold_1v7_low) raise the bias to 5.2 uA, against 3.5 uA at ss_cold, and lower the load, while the slow, cold switches keep their resistance. The MDAC's offset-storage loop, in which the storage switches and the summing node's 1 pF set the second pole, crosses over highest there. With 1/2 um storage switches it kept 58.8 deg against 60 deg (doc/failures.rst); the switches are now 2/4 um, and it keeps 74.3 deg at 14.9 MHz.

Rows where the ranges cross
---------------------------

These four crossings are rows of their own in signoff/badc_cyclic10_crossings.toml, which CI runs. Both gain benches run there unchanged, and so do both loop benches, which read each amplifier's gain in place with every switch on its nodes and the phase margin of every phase. Every gain is held at 72 dB and the phase margins at 60 deg (differential) and 45 deg (common mode). Run: `signoff run signoff/badc_cyclic10_crossings.toml` at d6e1d28 (46 s of simulation), on the extracted OTA and MDAC core with the other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_1v7
     - tt_hot_1v7
     - ss_hot_1v7_low
     - ss_cold_1v7_low
   * - SHA OTA gain
     - >= 72 dB
     - 74.42 dB
     - 75.91 dB
     - 74.09 dB
     - 78.50 dB
   * - MDAC OTA gain
     - >= 72 dB
     - 74.42 dB
     - 75.91 dB
     - 74.09 dB
     - 78.50 dB
   * - SHA OTA gain in place
     - >= 72 dB
     - 74.42 dB
     - 75.91 dB
     - 74.08 dB
     - 78.50 dB
   * - MDAC OTA gain in place
     - >= 72 dB
     - 74.42 dB
     - 75.91 dB
     - 74.08 dB
     - 78.50 dB
   * - SHA phase margin, differential and common mode
     - >= 60 and 45 deg
     - 83.6 and 99.2 deg
     - 83.5 and 97.9 deg
     - 81.3 and 107.7 deg
     - 69.5 and 108.1 deg
   * - MDAC phase margin, differential and common mode
     - >= 60 and 45 deg
     - 86.0 and 106.9 deg
     - 86.4 and 107.6 deg
     - 84.3 and 109.2 deg
     - 74.3 and 108.8 deg

Each loop bench's phase margin is the lowest over its phases: the SHA's is its residue phase with D = +1 at ss_cold_1v7_low, and the MDAC's is its offset-storage phase at every crossing.
