Design failures
===============


bias_beta: low-current state with a cascoded core
-------------------------------------------------

With a PMOS cascode in the nbias branch, bias_start at ss_cold ended near 0.07 uA instead of 3.5 uA. The cascode's gate came from a narrow PMOS diode whose threshold is lower than the wide cascode's, so at low current the cascode starved the branch, and the start-up had already let go at a few tens of nA. The core cascode was removed, and the core's supply dependence is held down with L = 4 instead.

bias_beta: start-up kick between the two gates
----------------------------------------------

With the start-up device between pbias and nbias, the operating point at ss_cold and 1.7 V was a 0.1 uA state with the start-up still on. That device can only pull pbias down to nbias, and VSG plus VGS is close to the supply there, so the kick carried almost nothing. The device now pulls pbias to vss, and every corner's operating point and supply sweep from 0 V land on the running state.

bias_start: trapezoidal ringing held the settling band open
-----------------------------------------------------------

settle_us read 40 us at the ss corners although the core had settled within 0.4 us. The trapezoidal rule rang on the sense currents by about 2% from step to step, so the 1% band never closed. The bench now integrates with Gear.

ota_fc: folded current lost at ss_cold
--------------------------------------

With the common-mode feedback on the nfet sinks, each pfet source gave 21 uA at ss_cold against 21 uA taken by its input device, so the cascodes ran at 0.17 uA and the gain collapsed. The pfet copies were scaled across widths and drain voltages, which took 20% off their current. The feedback now gates a third of each pfet source, and the sinks alone set the cascode current at 10 uA.

sha_ota: false operating point from the common-mode fixture
-----------------------------------------------------------

At an output offset of 0.25 V the operating point converged with cmo at -8.6 kV and the gain read -102 dB. The ideal loop that holds the output common mode in the operating point had an unbounded gain of 1e4, and Newton's iteration settled on a false solution. The fixture is now bounded between 0 V and vdd by a tanh, and a nodeset starts the outputs at their targets.

ota_fc: output common mode 17 mV low
------------------------------------

The reset-and-clock transient left the output common mode 17 mV below vcm at tt. The pfet sources gave 2.3 uA too little at the reference level, so cmi had to sit 20 mV below bias_p. The fixed part of each source was widened from 40 to 45 um, which brings the error to 1 mV at tt and to -16 and +17 mV at ss_cold and ff_hot.

ota_fc: pfet cascode in triode at ss_hot
----------------------------------------

sha_ota and mdac_ota read 61 dB at ss_hot with 0.5 V of differential offset, against 84 dB at zero offset. The cascode bias diode left 0.40 V across the folding sources at 85 C, so at 1.15 V out the pfet cascode had 0.15 V against a saturation voltage of 0.18 V. A stronger cascode bias diode, pfet cascodes widened to 48 um, nfet cascodes widened to 16 um and a stronger sink-side diode give 80.5 dB there.
