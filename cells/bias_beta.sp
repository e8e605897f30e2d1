* Beta-multiplier bias generator with start-up

.subckt bias_beta vdd vss ib_sha ib_mdac

* core, 5 uA a branch
XM1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 13, L 4 to cut the pull of pbias on XM2 to XM5
XM2 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units of XM1 for K = 4, gm/ID 19
XM3 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR1 degen vss vss sky130_fd_pr__res_high_po w=1 l=40 $ 13.4 kohm sets 5 uA at tt
XM6 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 9.6, L 4 for output resistance
XM7 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascode bias
XM8 cascode_bias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.8 uA
XM9 cascode_bias cascode_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 3, VSG 0.35 V above the mirror's

* outputs
XM10 sha_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of XM7, VSD 0.36 V against VDSAT 0.17 V
XM11 ib_sha cascode_bias sha_tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 12.5, L 1 is enough behind the mirror
XM12 mdac_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM13 ib_mdac cascode_bias mdac_tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
XM14 startup nbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 40 nA once the core runs
XM15 startup nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* XM16 pulls pbias to vss and not to nbias. A pbias-to-nbias kick shorts the two gates,
* and at ss_cold that left a stable state near 0.1 uA with the start-up still on.
XM16 pbias startup vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_beta
