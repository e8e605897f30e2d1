Design review findings
======================

The architecture was reviewed before design work, then again after each amendment of the plan and after the drawn core landed. This table keeps each finding that held, its severity, the fix, and the test or run that covers it. Where the covering run does not exist yet, the finding says so and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - comparators latch after the SHA stops holding (ff_hot, x near +-125 mV)
     - serious
     - pc rises as p2e falls, 6 ns or more before p2 falls; 1 pF of MIM on each ladder tap
     - clkgen bench prints pc_margin_ns at every corner (row decision_margin, min 6 ns); the converter run at x within 3 mV of +-125 mV is the row decision_window (conv at -0.128, -0.122, 0.122 and 0.128 V, ss_cold and ff_hot)
   * - R2
     - offset budget does not close and the loop doubles offset
     - serious
     - offset storage in both OTAs (SHA in p1, MDAC in p2); the row holds the whole one-pass residue
     - offset bench, 30 fixed seeds, prints vos_mv (the residue at Vin = 0 with D = 0) and vos_pass_mv beside it; conv_offset runs the converter at Vin = 0 on the first three of those seeds and compares its first residue with vos_mv (rows converter_offset and converter_offset_code)
   * - R3
     - MDAC OTA open loop while sampling, so p1 starts from a rail
     - serious
     - MDAC OTA in unity gain during p2
     - mdac_settle runs clkgen's real p2 then p1 and prints start_mv, the residue at the start of p1
   * - R4
     - MDAC load and feedback factor understated, tau near 60 ns
     - serious
     - input pair sized for gm of 150 uS or more at every corner: 12 uA a side at gm/ID 17 gives 196 uS at tt and 174 uS at ff_hot, the lowest
     - mdac_ota prints gm_us at every corner (row mdac_gm, min 150 uS); mdac_settle at every corner prints tau_ns and slew_ns beside error_mv
   * - R5
     - CI time does not fit
     - serious
     - conv starts from an operating point with RST_N low and runs 30 periods
     - every transient bench prints a figure from its first 50 ns (supply_start_ua or start_ua); bench times at every corner are in the README
   * - R6
     - 12-bit, 200 kS/s claim does not fit
     - serious
     - claim removed
     - none needed; the README claims only the 10-bit mode
   * - R7
     - SC-CMFB start-up undefined
     - minor
     - reset switches driven by RST_N on both OTAs' summing nodes, outputs and CMFB capacitors; the first conversion was at first left unflagged, and is flagged since R49
     - power bench starts from a supply ramp with RST_N low and prints first_code
   * - R8
     - noise budget low
     - minor
     - model target 58 dB, noise 200 uVrms or less
     - model bench: noise estimate 231 to 339 uVrms and SNDR 57.5 dB at ff_hot, both short of the targets and on signoff/pending (model/design_target); the 56 dB limit is met at every corner
   * - R9
     - coupling bound loose
     - minor
     - layout target 25 aF; schematic carries 20 aF a side
     - mdac_coupling at every corner on the extracted core, with the route's capacitance to each summing node printed in aF
   * - R10
     - ladder loads the references
     - minor
     - 8 x res_high_po_0p35 of about 845 kohm in all at tt, drawing 0.52 to 0.69 uA over the corners
     - comparator bench prints ladder_ua (row ladder_current); conv prints vref_mv at the MDAC
   * - R11
     - residue reaches +-VREF
     - minor
     - gain benches sweep the output to +-0.5 V differential
     - sha_ota and mdac_ota print each offset's gain and the minimum
   * - R12
     - D11 arrives in the next conversion
     - minor
     - SR latches hold D; the logic takes D at p2 rising
     - logic_tb checks each code on back-to-back conversions with the VALID latency; tests/test_logic.py
   * - R13
     - reference code undefined
     - minor
     - conv takes the ideal loop through the logic's own formula
     - tests/test_ideal.py and tests/test_conv.py
   * - R14
     - VALID stays high between back-to-back conversions
     - serious
     - DOUT changes once a conversion and holds 11 periods; VALID is a 5-period pulse one edge later
     - logic_tb (one rising edge per flagged conversion, DOUT stable from one period before VALID until it falls); tests/test_logic.py
   * - R15
     - ratio bench misses capacitance between output and summing node
     - serious
     - gain is C_samp / C_fb, with everything between output and summing node in C_fb
     - mdac_ratio; the schematic carries 0.1 fF of estimated storage-switch wiring a side
   * - R16
     - signed errors pass a lone maximum
     - serious
     - every error under a lone maximum is printed as a magnitude, the worst over both polarities and edges, with the signed value beside it
     - mdac_settle (six cases), mdac_ratio (both halves), mdac_coupling (both edges), conv (tests/test_conv.py checks both orders)
   * - R17
     - stability not shown in the unity-gain phase
     - serious
     - loop benches run every phase
     - sha_loop and mdac_loop print every case and the lowest margin
   * - R18
     - converter run ends before its first flagged code
     - serious
     - conv runs until its first flagged code (30 periods then, 18 since R49)
     - conv prints valid_us at every corner
   * - R19
     - loop benches could not cut the MDAC or CMFB loops
     - serious
     - cut ports: ota_fc's cmo and cmi, mdac_core's outp/outn apart from fbp/fbn
     - sha_loop and mdac_loop cut at these ports
   * - R20
     - grounded loads hid the fastest loop
     - serious
     - loop benches run the SHA and MDAC together with the other OTA live
     - sha_loop and mdac_loop
   * - R21
     - ratio bench counted charge that never reaches the summing node
     - serious
     - C_samp just after p2e falls, output and summing node held apart, C_dac from the Cs bottom plate
     - mdac_ratio, and the model bench's model_ratio deck by the same method, whose gains the model takes
   * - R22
     - full-scale steps were the easy case for settling
     - serious
     - cases at x = +-127 mV with D = +-1 and +-123 mV with D = 0 as well as full scale
     - mdac_settle prints each case and the worst
   * - R23
     - logic edges on the sampling edge
     - minor
     - logic clocked by p2 rising
     - rtl/badc_seq.sv; converter run
   * - R24
     - conv's model half needs its own parameter benches
     - minor
     - counted in the CI budget
     - conv prints model_seconds, the time of its model half (README, CI time)
   * - R25
     - a fault on a drawn cell must patch its layout as well
     - minor
     - rule kept for the layout
     - cascode_length patches cells/ota_fc.sp and layout/ota_fc.py
   * - R26
     - rebuilt gm/ID tables never compared
     - minor
     - a [[rebuilt]] entry
     - `make` builds the tables into build/gmid/ and the [[rebuilt]] entry of signoff/badc_cyclic10.toml compares them with gmid/tables/
   * - R27
     - figures far under a lone maximum refused as unit slips
     - minor
     - such figures are listed in the bench's as_printed after their unit is checked
     - signoff/badc_cyclic10.toml
   * - R28
     - the conversion after +0.8 V codes -0.45 V as 89 against 51 (tt): residue switch junctions forward-biased against the bottom plates while the SHA samples VIN
     - serious
     - every switch of sha_sc and mdac_core whose body is on its signal takes the body to its rail while open
     - over_range at every corner (rows over_range_recovery, over_range_clip, over_range_wrap); it also prints the droop of a held residue over one conversion
   * - R29
     - about 0.1 fF is left between each output and its summing node once the core is drawn
     - serious
     - storage pair at the switch half's inner edge with vss between sm and fb (0.04 fF extracted); the 0.21 fF that the OTA entry adds is restored by a csp plate under each smp stub
     - mdac_ratio on the extracted core at every corner (row gain_ratio_error), and the core alone in signoff/badc_cyclic10_core.toml (row core_ratio)
   * - R30
     - the drawn core cannot pass LVS with estimated elements and a two-port clock route
     - serious
     - estimates leave the drawn cell, the route becomes one port, the deep n-well pockets are floorplanned and mirrored
     - DRC, LVS and extraction of ota_fc and mdac_core in signoff/badc_cyclic10_core.toml
   * - R31
     - the settling bench's full-scale case had a zero residue
     - minor
     - cases x = +-0.5 V with D = +-1 added
     - mdac_settle
   * - R32
     - pc crossed mid-rail 0.07 ns before p2e fell (tt)
     - minor
     - pc taken from p2e through one gate of its own
     - clkgen prints pc_after_p2e_ns (row pc_after_p2e at every corner)
   * - R33
     - the ratio row covers the MDAC alone, while each pass carries the SHA's hold gain too
     - minor
     - the model takes the SHA's gain from a bench of its own
     - model bench, model_sha deck (sha_gain 0.99967 at tt, 0.99957 at ff_hot); conv's model half takes it as ideal and says so
   * - R34
     - the OTA gain benches used an ideal 5 uA bias
     - minor
     - sha_ota and mdac_ota take their bias from bias_beta and print it
     - sha_ota, mdac_ota (bias_ua)
   * - R35
     - RST_N released the flip-flops with nothing timing it against p2
     - minor
     - two-stage reset synchronizer clocked by p2
     - logic_reset, with releases 0.5 ns before and after a p2 edge
   * - R36
     - with the synchronizer the flagged code fell after the end of the converter run
     - serious
     - conv ran 32 periods, and since R49 ends 18 periods in, just after the first flagged code
     - conv prints valid_us at every corner
   * - R37
     - a fault that patches a layout script ran against the old layout
     - serious
     - faults on drawn cells carry build = "make layout", and each patch keeps the drawing connected
     - faults cascode_length, shield_gap and cf_one_unit in signoff/badc_cyclic10.toml
   * - R38
     - a shield gap beside dummies and fences cannot be seen by the extraction
     - serious
     - the summing-node routes cross the clock route under its met2 shield at x = +-20.7 um, mirrored
     - fault shield_gap (3 um gap over the p crossing: 99.5 aF from the route to smp on the array alone, 0 aF clean), failing clock_coupling
   * - R39
     - CI would take about 56 minutes
     - serious
     - conv's model half runs short decks only, the over-range cases run as one transient per corner
     - bench times in the README
   * - R40
     - the over-range miss was seen a little over full scale
     - minor
     - the over-range run includes +-0.6 V
     - over_range
   * - R41
     - the pc order was held on clkgen's bench alone, with estimated loads
     - minor
     - the converter run prints the same order
     - conv prints pc_after_p2e_ns
   * - R42
     - the switch-body mend changes the core's device list
     - minor
     - the mend landed before the core is drawn
     - cells/sha_sc.sp, cells/mdac_core.sp
   * - R43
     - under cf_one_unit the residues leave the range and the settling fit has no step
     - minor
     - the model saturates its residues
     - the cf_one_unit fault (faults check): SNDR 15.3 dB at tt with no crash; conv's model half takes no settling error where the input's own step is zero (+-0.25 V)
   * - R44
     - cross-corners cannot set res and cap through signoff sim --at, and CI runs every configuration in signoff/
     - minor
     - a configuration of their own, crosscorners/badc_cyclic10_cross.toml, run by make crosscorners
     - doc/crosscorners.rst
   * - R45
     - CI would not land on a slower machine: eight parallel converter runs each ran 2.3 to 3.5 times slower, and the run times added up to about 23,000 s
     - serious
     - a budget of 10,000 s of summed run time without the model; conv ends 18 periods in with a 10 ns maximum step, the decision-window inputs run back to back in one transient a corner, over_range, power, mdac_settle, offset and mdac_coupling are cut to what their figures need; the transient benches factor with KLU, offset and mdac_coupling take a 5 ns maximum step, the converter runs and power keep a device's evaluation while its terminals move less than the Newton tolerance (bypass), and CI runs four simulations at a time
     - the README's table of run times per bench and corner, with their sum (9,102 s with the model against its 12,000 s, from the clean-clone run of 2cc0b46), beside 7,172 s on 29874a4 before the model and 10,166 s on 171198a and 9,372 s on db1b33d before the converter runs took bypass (tools/run_times.py)
   * - R46
     - the halves are not mirror images at the OTA and the summing nodes (inp 917 aF to cascode_n against 1.2 aF for inn, p2 296 aF to smp against 232 aF to smn), and the offset's mean moved by +0.17 mV
     - serious
     - the OTA's input risers, bias links, load capacitors and side pins and the summing nodes' entry are drawn as mirror images
     - tools/coupling_table.py prints each mirror pair's couplings from the extraction (doc/datasheet.rst, Symmetry of the core), with the comparisons still outside their limit on signoff/pending; offset bench for the mean (-0.004 mV at tt)
   * - R47
     - the drawn cells' configuration had three corners, without ss_hot (lowest OTA gain) or ff_cold (largest ratio error)
     - minor
     - all five corners
     - signoff/badc_cyclic10_core.toml (rows ota_gain and core_ratio at five corners)
   * - R48
     - the converter's rows read as met on the schematic, because each bench also holds blocks that are not drawn
     - minor
     - none yet: drawing sha_sc, clkgen, refsel, bias_beta and the comparators comes after the specification stands
     - the runs simulate the extracted core and OTA; signoff's status column says schematic
   * - R49
     - the first conversion after reset was not flagged, so a wake-up conversion cost two conversions (first VALID at 27.3 us)
     - minor
     - the first conversion is flagged
     - conv prints the first code and valid_us at every corner; logic_tb checks conversion 0
   * - R51
     - once the first conversion is flagged, over_range would pair every code with the wrong input
     - serious
     - the sequence starts at +0.6 V from time 0, and each VALID is paired with its own conversion's time
     - over_range at every corner; tests/test_over_range.py and tests/test_conv.py
   * - R52
     - logic_tb and three tests required the first conversion to be unflagged
     - serious
     - conversion 0 is checked like every other (its code, VALID 12 periods after its start, a 5-period pulse)
     - logic_tb (row logic_bench); tests/test_logic_benches.py shows that a missing VALID on conversion 0 fails
   * - R53
     - the first budget (8,000 s) was out of reach with the listed cuts
     - serious
     - a budget of 10,000 s, cut from every bench's length
     - the README's sums
   * - R54
     - a looser reltol could move a code unseen (a node near VCM within about 0.9 mV)
     - serious
     - every bench keeps reltol = 1e-4; the converter runs take only the longer maximum step
     - conv's codes at tt and ss_cold on the ten inputs, unchanged against the 32-period run
   * - R55
     - the symmetry rule failed a true mirror image and passed a false one
     - serious
     - a net of one half is compared with its mirror net, and only shared nets are compared against both members of a pair
     - tools/coupling_table.py and tests/test_coupling_table.py
   * - R56
     - a first code that cannot be made right needs a fallback
     - minor
     - not needed: the first code is right at every corner, so the first conversion is flagged and conv runs 18 periods
     - conv at every corner
   * - R57
     - nothing judged the first code after a wake-up from a supply ramp
     - minor
     - a project row holds power's first code within 2 LSB of the ideal loop; the datasheet gives the RST_N low time after the supply reaches 1.7 V
     - power (row first_code_after_ramp)
   * - R58
     - a looser tolerance in conv's deck builder would also reach conv_offset and over_range's droop
     - minor
     - no tolerance is loosened
     - conv_offset (rows converter_offset and converter_offset_code) and over_range's held droop
   * - R59
     - both amplifiers' thermal noise factor is 2.3 against a budget of 2, so the model misses its 58 dB design target at ff_hot
     - serious
     - sinks and folding sources in strong inversion, sized at ss_cold, and the input pair's area for its flicker noise
     - not built yet: a noise-factor row on both OTA benches stands in signoff/pending (amplifier/noise_factor), beside model/design_target
   * - R60
     - CI may not land on a two-core machine within its 120 minutes
     - serious
     - a budget of 11,000 s of summed run time, the ten inputs back to back in one converter run a corner, and make running one simulation a core, at most four
     - the README's sum and a clean-clone CI; the back-to-back converter run waits for the locked function rows to drop their ten `at` values and stands in signoff/pending (conv/back_to_back)
   * - R61
     - capacitor mismatch was never put through the main figure
     - minor
     - a one-core ratio deck at 30 seeds, and the model's SNDR at the worst corner with the ratio moved by 3 sigma
     - not built yet (signoff/pending, mdac_ratio/mismatch)
   * - R62
     - with the ten inputs as `at` values a back-to-back sequence in every run would cost about 25,000 s
     - serious
     - the locked rows drop their `at` values, as in R60
     - as R60
   * - R63
     - after power-down the common-mode feedback would start 0.6 V off
     - serious
     - the amplifiers' reset is released with the logic's synchronised release, after the bias has settled
     - not built yet: the wake bench stands in signoff/pending (power_down/wake)
   * - R64
     - holding the start-up off by clamping nbias would turn it on
     - serious
     - a series switch gated by EN in the start-up's kick path, and no clamp that arms it
     - not built yet (signoff/pending, power_down/current)
   * - R65
     - the noise targets of the first amended plan were out of reach
     - serious
     - targets of 240 uVrms at tt, 280 uVrms at every corner and 58.5 dB at the worst corner
     - not built yet, as R59
   * - R66
     - a ladder fault could not move an algebraic sum of the sources' currents
     - serious
     - the power-down figure is the sum of the sources' magnitudes
     - not built yet (signoff/pending, power_down/current)
   * - R67
     - at 0.35 mW the wake energy exceeds 5 nJ
     - minor
     - power at most 0.32 mW
     - power at tt (0.257 mW), and the wake bench once built
   * - R68
     - the logic draws nothing in the d_cosim run
     - minor
     - the power-down row is for the transistors, with the logic's leakage beside it in the datasheet
     - not built yet (signoff/pending, power_down/current)
   * - R69
     - a channel change at the capture edge could sample a channel that was never asked for
     - minor
     - CH may change only while VALID is high, and CHOUT names the channel of every code
     - not built yet (signoff/pending, multiplexer)
   * - R70
     - the gm/ID rebuild could differ from run to run, since three sweeps shared one .spiceinit
     - serious
     - each sweep runs in its own folder
     - the [[rebuilt]] check of signoff/badc_cyclic10.toml
   * - R71
     - both OTAs lose their gain at 1.7 V and 85 C with a high bias current (64.5 dB at fast transistors, 62.1 dB at slow ones with low passives)
     - serious
     - wider folding sources and pfet cascodes, cascode bias split for that corner
     - signoff/badc_cyclic10_crossings.toml (sha_ota and mdac_ota at its crossings)
   * - R72
     - open 0.15 um body switches leak from the amplifier nodes to the rails, 70.2 dB in place at ff_hot against 76.8 dB alone
     - minor
     - every body switch on an amplifier node 1 um long
     - sha_loop and mdac_loop print the gain in place (rows sha_inplace_gain and mdac_inplace_gain, five corners and the crossings)
   * - R73
     - MDAC offset-storage loop: 58.8 deg at ss, -40 C, 1.7 V, low passives (high bias, slow 1/2 um storage switches)
     - minor
     - storage switches 2/4 um
     - mdac_loop and sha_loop margins, four crossings of signoff/badc_cyclic10_crossings.toml
