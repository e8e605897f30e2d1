* Folded-cascode OTA with switched-capacitor common-mode feedback
.subckt ota_fc inp inn outp outn cmo cmi p1 p2 p1b p2b rst vcm ibias vdd vss

* Bias
* 5 uA reference, gm/ID 17 at 1 uA/um, the density of the tail and sinks
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* XMB0's mirror image in the drawing, drain and source on vss, so that sink_p and sink_n
* have the same neighbours; it only adds gate capacitance to ibias
XMB7 vss ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 5 uA copies for the pfet bias branches
XMB1 bias_p ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB2 cascode_p ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gm/ID 13, also the common-mode feedback reference level
XMB3 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 5 uA into the nfet cascode diode
XMB4 cascode_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* gm/ID 4.7, leaves 0.3 V across the sinks and the rest of a 0.65 V output to the cascodes
XMB5 cascode_n cascode_n vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=2.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* gm/ID 5.5. At 1.7 V and 85 C with fast transistors a 1.15 V output has 0.55 V above it,
* which this splits as 0.33 V on the folding sources and 0.22 V on the pfet cascodes.
XMB6 cascode_p cascode_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58

* Input pair and tail
* gm/ID 17, 12 uA, weak inversion keeps 0.15 V on the tail at ss_cold; 200 uS is enough
* for tau near 30 ns and keeps the unity-gain crossover under the folding pole
* outp falls when inp rises, so each output feeds back to the input of its own name
XM1 fold_p inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 fold_n inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 24 uA, 4.8 x the reference
XM3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Folding sources
* The common-mode feedback acts on the folding sources, so the sinks alone set the cascode
* current. cmi gates a third of each source, enough to absorb the pfet to nfet mirror mismatch.
* 15 uA fixed part, gm/ID 13, L 2 for output resistance; W for headroom at 1.7 V
XM4 fold_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=2 ad=19.14 as=19.14 pd=132.58 ps=132.58
XM5 fold_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=2 ad=19.14 as=19.14 pd=132.58 ps=132.58
* 7 uA part under the common-mode feedback
XM6 fold_p cmi vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM7 fold_n cmi vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Cascodes and sinks
* 10 uA, gm/ID 16; L 0.75 keeps the folding pole near 150 MHz, and W keeps the vdsat
* under 0.12 V at 1.7 V and 85 C
XM8 outp cascode_p fold_p vdd sky130_fd_pr__pfet_01v8 w=36 l=0.75 ad=10.44 as=10.44 pd=72.58 ps=72.58
XM9 outn cascode_p fold_n vdd sky130_fd_pr__pfet_01v8 w=36 l=0.75 ad=10.44 as=10.44 pd=72.58 ps=72.58
* gm/ID 17, 10 uA, L 2 for output resistance
XM10 outp cascode_n sink_p vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM11 outn cascode_n sink_n vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 10 uA, 2 x the reference, sets the cascode current
XM12 sink_p ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM13 sink_n ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Common-mode feedback, 150 fF sensing and 75 fF refresh
XC1 cmo outp sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XC2 cmo outn sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XC3 refresh_cm_p refresh_out_p sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
XC4 refresh_cm_n refresh_out_n sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97

* Refresh in p1, minimum switches
XMS1N refresh_out_p p1 vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS1P refresh_out_p p1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2N refresh_out_n p1 vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2P refresh_out_n p1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS3N refresh_cm_p p1 bias_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS3P refresh_cm_p p1b bias_p vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4N refresh_cm_n p1 bias_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4P refresh_cm_n p1b bias_p vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Share in p2, minimum switches
XMS5N refresh_out_p p2 outp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5P refresh_out_p p2b outp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS6N refresh_out_n p2 outn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS6P refresh_out_n p2b outn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS7N refresh_cm_p p2 cmo vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS7P refresh_cm_p p2b cmo vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS8N refresh_cm_n p2 cmo vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS8P refresh_cm_n p2b cmo vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Reset
* The outputs are held at vcm as well, through wider gates that overpower the OTA, so the
* sensing capacitors start from vcm less bias_p.
XMR0N reset_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR0P reset_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1N inp rst vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR1P inp reset_b vcm vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2N inn rst vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2P inn reset_b vcm vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3N outp rst vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3P outp reset_b vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4N outn rst vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4P outn reset_b vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR5N cmo rst bias_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR5P cmo reset_b bias_p vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* differential load that sets the crossover in the unity-gain phases, one capacitor a half in
* antiparallel so that each output carries one bottom plate
XCD1 outp outn sky130_fd_pr__cap_mim_m3_1 w=8.0 l=18.32
XCD2 outn outp sky130_fd_pr__cap_mim_m3_1 w=8.0 l=18.32
.ends ota_fc
