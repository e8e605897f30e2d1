Design review findings
======================

The architecture was reviewed before design work. This table keeps each finding, its fix, and the test or run that must cover it. No circuit is built yet, so the findings on circuits are open. R12 and R13 have a first test in pytest.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - comparators latch after the SHA stops holding (ff_hot, x near +-125 mV)
     - serious
     - pc rises at p2e falling, 6 ns or more before p2 falls; about 1 pF on each ladder tap
     - decision-window converter run and clkgen's pc-to-p2 margin at every corner (not built)
   * - R2
     - offset budget does not close and the loop doubles offset
     - serious
     - offset storage in both OTAs; the offset row holds the full one-pass residue
     - offset bench on 30 seeds and one converter run at Vin = 0 (not built)
   * - R3
     - MDAC OTA open loop while sampling, so p1 starts from a rail
     - serious
     - MDAC OTA in unity gain during p2
     - mdac_settle through a real p2 then p1, printing the output at the start of p1 (not built)
   * - R4
     - MDAC load and feedback factor understated, tau near 60 ns
     - serious
     - gm of 150 uS or more at ss_cold
     - mdac_settle at ss_cold and ss_hot, printing tau and slewing time (not built)
   * - R5
     - CI time does not fit
     - serious
     - conv starts from an operating point with RST_N low and converts twice
     - bench CI times in the README and .ci/run within 30 minutes (not built)
   * - R6
     - 12-bit, 200 kS/s claim does not fit
     - serious
     - claim removed
     - none needed; the README claims only the 10-bit mode
   * - R7
     - SC-CMFB start-up undefined
     - minor
     - reset switches driven by RST_N; first conversion not VALID
     - power bench from a supply ramp (not built)
   * - R8
     - noise budget low
     - minor
     - model target 58 dB, noise 200 uVrms or less
     - model prints noise and its parts (not built)
   * - R9
     - coupling bound loose
     - minor
     - layout target 25 aF
     - mdac_coupling on the extracted core at ff_cold and ff_hot (not built)
   * - R10
     - ladder loads the references
     - minor
     - 1 uA or less from res_high_po
     - conv prints VREF at the MDAC (not built)
   * - R11
     - residue reaches +-VREF
     - minor
     - gain benches sweep the output to +-0.5 V differential
     - sha_ota and mdac_ota (not built)
   * - R12
     - D11 arrives in the next conversion
     - minor
     - SR latches hold D; capture at CLK falling; VALID after the edge that captures D11
     - tests/test_logic.py plays back-to-back conversions through the RTL in Icarus and checks that the first conversion after reset is not flagged VALID; logic_tb (latency in periods) is not built
   * - R13
     - reference code undefined
     - minor
     - ideal code floor(Vin / LSB + 512) and the logic's shift-add
     - tests/test_ideal.py: -0.05 mV gives 511, +0.05 mV gives 512, and the ideal 1.5-bit loop stays within 0 to +1 LSB of that transfer
