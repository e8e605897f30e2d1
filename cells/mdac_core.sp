* mdac_core: 1.5-bit MDAC, flip-around with Cs = Cf = 2 x 250 fF per side, shielded array
* drawn by layout/mdac_core.py, whose extraction carries the wiring, fences, shields and clock route
.subckt mdac_core inp inn outp outn fbp fbn cmo cmi vrefp vrefn vcm selp selpb seln selnb selz selzb
+ p1 p1b p2 p2b p2e p2eb clkc ibias rst vdd vss

* amplifier; outp falls as smp rises, so each output feeds back to the summing node of its own side
XOTA smp smn outp outn cmo cmi p1 p2 p1b p2b rst vcm ibias vdd vss ota_fc

* capacitor array, 8 active units of the 6 x 4 common-centroid array
XCSP1 smp csp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCSP2 smp csp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCFP1 smp cfp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCFP2 smp cfp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCSN1 smn csn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCSN2 smn csn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCFN1 smn cfn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCFN2 smn cfn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* dummy ring, 16 units with both plates on the grounded fence
XCD1 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCD2 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCD3 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCD4 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCD5 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCD6 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCD7 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCD8 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCD9 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCD10 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCD11 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCD12 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCD13 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCD14 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCD15 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCD16 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* Mid-rail switches have their body on the signal terminal while they conduct (nfet in deep
* n-well), since a rail-tied body leaves them near off at ss_cold and 1.7 V. While open the body
* goes to its rail, so that no junction conducts when an over-range residue swings past it.
* The body switches on the amplifier's nodes (sampling, storage, flip) are 1 um long. Whichever of
* a pair is open has half the supply across it, and at 0.15 um its leakage at ff_hot took 6.6 dB
* off the OTA's gain in place (mdac_loop against mdac_ota). The reference switches'
* bodies sit between vcm and the rails, where no amplifier sees them, and stay at 0.15 um.

* sampling of x in p2, 2/4 um so that 500 fF settles in a few ns
XMXSN1 inp p2 csp bxnp sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXSP1 inp p2b csp bxpp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXFN1 inp p2 cfp bxnp sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXFP1 inp p2b cfp bxpp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXSN2 inn p2 csn bxnn sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXSP2 inn p2b csn bxpn sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXFN2 inn p2 cfn bxnn sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXFP2 inn p2b cfn bxpn sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sampling switch bodies
XMBXPN1 bxnp p2 inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBXPN2 bxnp p2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBXPP1 bxpp p2b inp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBXPP2 bxpp p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

XMBXNN1 bxnn p2 inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBXNN2 bxnn p2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBXNP1 bxpn p2b inn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBXNP2 bxpn p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* offset storage in p2e; 2/4 um. With the summing node's 1 pF the switch sets the storage
* loop's second pole, which must stay well above the 15 MHz crossover of slow transistors at
* -40 C and 1.7 V when low resistance raises the bias. Wider loads the summing node and couples
* it to the output, which moves the gain ratio.
XMOSN1 smp p2e fbp obnp sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOSP1 smp p2eb fbp obpp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOSN2 smn p2e fbn obnn sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOSP2 smn p2eb fbn obpn sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Storage switch bodies follow fbp/fbn in p2e and go to the rails after, so that no junction
* sits between summing node and output beside Cf in p1.
XMBN1 obnp p2e fbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN2 obnp p2eb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN3 obnn p2e fbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN4 obnn p2eb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP1 obpp p2eb fbp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBP2 obpp p2e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBP3 obpn p2eb fbn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBP4 obpn p2e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* flip of Cf to the output in p1, inside the loop
XMFLN1 cfp p1 fbp bfnp sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFLP1 cfp p1b fbp bfpp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFLN2 cfn p1 fbn bfnn sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFLP2 cfn p1b fbn bfpn sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* flip switch bodies
XMBFPN1 bfnp p1 fbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBFPN2 bfnp p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBFPP1 bfpp p1b fbp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBFPP2 bfpp p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

XMBFNN1 bfnn p1 fbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBFNN2 bfnn p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBFNP1 bfpn p1b fbn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBFNP2 bfpn p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reference selection in p1: D = +1 puts VREFP on the p side, D = -1 VREFN, D = 0 VCM
XMRA1 csp selp vrefp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRA2 csp selpb vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRB1 csp seln vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB2 csp selnb vrefn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRC1 csp selz vcm bznp sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRC2 csp selzb vcm bzpp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRD1 csn selp vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRD2 csn selpb vrefn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRE1 csn seln vrefp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRE2 csn selnb vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRF1 csn selz vcm bznn sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRF2 csn selzb vcm bzpn sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mid-rail reference switch bodies, one set a half so that the halves mirror
XMBZPN1 bznp selz vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBZPN2 bznp selzb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBZPP1 bzpp selzb vcm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBZPP2 bzpp selz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBZNN1 bznn selz vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBZNN2 bznn selzb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBZNP1 bzpn selzb vcm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBZNP2 bzpn selz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends mdac_core
