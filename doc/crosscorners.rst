Cross-corners
=============

The specification's corners pair slow transistors with low supply and fast ones with high supply, and the passives follow the transistors. Each block's shortest bench was also run where the ranges cross: slow transistors at -40 C and 1.9 V with low resistance and capacitance (ss_cold_high), and fast transistors at 85 C and 1.7 V with high resistance and capacitance (ff_hot_low). The configuration is crosscorners/badc_cyclic10_cross.toml, outside signoff/ so that CI does not run it, and `make crosscorners` runs it.

Results
-------

Run: `make crosscorners`, with ota_fc and mdac_core simulated from their extraction and the other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_high
     - ff_hot_low
   * - MDAC OTA gain
     - >= 72 dB
     - 80.5 dB
     - 74.0 dB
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
     - 85.1 and 99.1 deg
     - 86.4 and 95.3 deg
   * - MDAC phase margin, differential and common mode
     - >= 60 and 45 deg
     - 82.9 and 107.8 deg
     - 86.1 and 109.5 deg
   * - Gain-of-two ratio error
     - <= 0.05%
     - 0.0095%
     - 0.0059%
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
     - 6.32 ns
     - 9.47 ns
   * - pc rising ahead of p2 falling
     - >= 6 ns
     - 5.87 ns (missed)
     - 9.11 ns
   * - pc rising after p2e falling
     - >= 0 ns
     - 0.44 ns
     - 0.36 ns
   * - Comparator decision at 1 mV, sign, ladder current
     - <= 5 ns, both right, <= 1 uA
     - not measured (see below)
     - met
   * - Reference decode errors
     - 0
     - 0
     - 0

Misses
------

The decision margin is 5.87 ns at ss_cold_high against 6 ns. Low resistance and capacitance shorten the RC delay that sets the p2e lead (6.32 ns there), and pc now follows p2e by 0.44 ns. The comparators still decide 4 ns or more before p2 falls (1.3 ns at 1 mV at ss_cold), so the SHA is holding when they latch, but the row is missed at this crossing. It stays on the pending list as corners/crossings.

The comparator bench found no rising output after 450 ns at ss_cold_high. The decision at 300 ns, with the input 1 mV under the +125 mV threshold, stayed high, so the next one had no edge to time. The sign checks at 650 and 799 ns are right and the falling decision took 0.86 ns. A 1 mV error at a threshold is far inside the stage's redundancy, but the bench cannot print decide_ns there as written, and this is listed as well.

The fast corner at low supply and cold, ff at -40 C and 1.7 V, was run as well, as clkgen's bench alone (`signoff sim signoff/badc_cyclic10.toml clkgen --corner ff_cold --at vdd=1.7`). There p2e leads p2 by 5.87 ns against the 6 ns row, and pc rises 0.40 ns after p2e and 5.47 ns before p2 falls. This is harmless. The lead is there so that the MDAC's offset-storage switches open before its sampling switches, and 5.9 ns is several times the switches' own turn-off. The comparators decide in about 1 ns at a fast corner (0.89 ns at 1 mV at tt, run: comparator), so they latch more than 4 ns before the SHA stops holding. The case is kept on the pending list with the two ss_cold_high misses, because it misses the rows as written.
