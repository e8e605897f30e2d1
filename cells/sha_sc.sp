* sha_sc: flip-around SHA network, 1 pF per side, bottom-plate sampling and offset storage
.subckt sha_sc vinp vinn resp resn outp outn sump sumn vcm p1 p1b p1e p1eb p2 p2b samp rst vdd vss

* sampling capacitors, 4 x 250 fF per side for kT/C of about 64 uV per side
XCP1 sump bpp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCP2 sump bpp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCP3 sump bpp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCP4 sump bpp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCN1 sumn bpn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCN2 sumn bpn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCN3 sumn bpn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCN4 sumn bpn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* plate parasitics, estimated: met3 bottom plate over the shield, fence around the top plate
CBPP bpp vss 20f
CBPN bpn vss 20f
CTPP sump vss 4f
CTPN sumn vss 4f

* Every switch that passes a mid-rail signal has its body on its signal terminal while it
* conducts (nfet in deep n-well), and on its rail while open. A body left on VIN or on the
* residue forward-biases its junction to the bottom plate when the other side swings past it
* (an over-range residue against a plate that follows VIN). With the body on a rail a 1 um gate passes 450 kohm at 0.9 V at ss_cold and
* 1.7 V, which stalled settling and cost phase margin; body-tied it passes 23 kohm (both from a
* hand run of one transmission gate, not a committed bench).
* Every body switch is 1 um long. Whichever of a pair is open has half the supply across it, and
* at 0.15 um its leakage at ff_hot loaded the amplifier outputs (outp, outn and the MDAC's resp,
* resn) 6.6 dB under the amplifier's gain alone (sha_loop and mdac_loop against sha_ota).

* input switches, VIN in the p1 of cycle 0 through rs_in
XMINP vinp gin bpp binp sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIPP vinp ginb bpp bipp sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMINN vinn gin bpn binn sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIPN vinn ginb bpn bipn sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* residue switches, the MDAC output in the p1 of every other cycle
XMRNP resp gres bpp brnp sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRPP resp gresb bpp brpp sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRNN resn gres bpn brnn sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRPN resn gresb bpn brpn sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* flip-around switches, p2; inside the hold loop, so Ron x 1 pF stays near 1 ns
XMFNP bpp p2 outp bfnp sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFPP bpp p2b outp bfpp sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFNN bpn p2 outn bfnn sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFPN bpn p2b outn bfpn sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input switch bodies
XMBIPN1 binp gin vinp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBIPN2 binp ginb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBIPP1 bipp ginb vinp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBIPP2 bipp gin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBINN1 binn gin vinn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBINN2 binn ginb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBINP1 bipn ginb vinn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBINP2 bipn gin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* residue switch bodies
XMBRPN1 brnp gres resp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBRPN2 brnp gresb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBRPP1 brpp gresb resp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBRPP2 brpp gres vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBRNN1 brnn gres resn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBRNN2 brnn gresb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBRNP1 brpn gresb resn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBRNP2 brpn gres vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* flip-around switch bodies
XMBFPN1 bfnp p2 outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBFPN2 bfnp p2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBFPP1 bfpp p2b outp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBFPP2 bfpp p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBFNN1 bfnn p2 outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBFNN2 bfnn p2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBFNP1 bfpn p2b outn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBFNP2 bfpn p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* offset storage, p1e; equal on both sides so their charge is common mode, and 2/4 um
* since Ron against the 1 pF summing node is a pole in the unity-gain loop
XMONP sump p1e outp obnp sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOPP sump p1eb outp obpp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMONN sumn p1e outn obnn sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOPN sumn p1eb outn obpn sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Storage switch bodies follow the output while p1e is high and go to the rails when it falls.
* A body left on the output would put its junction between summing node and output in
* hold, beside the 1 pF, and cost 0.6% of gain a pass.
XMBN1 obnp p1e outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN2 obnp p1eb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN3 obnn p1e outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN4 obnn p1eb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP1 obpp p1eb outp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBP2 obpp p1e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBP3 obpn p1eb outn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBP4 obpn p1e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bottom plates to vcm in reset
XMBNP bpp rst vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBPP bpp rstb vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBNN bpn rst vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBPN bpn rstb vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRSTP rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRSTN rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* samp latch, transparent in p2 and holding in p1, so no bridge or gate delay reaches a sampling edge
XMLN samp p2 held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP samp p2b held vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHP heldb held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHN heldb held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKP keep heldb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMKN keep heldb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFBN keep p1 held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFBP keep p1b held vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* input select, gin = p1 and held, gres = p1 and not held
XMA1P ginb p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMA2P ginb held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMA1N ginb p1 na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMA2N na held vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMAIP gin ginb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAIN gin ginb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1P gresb p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMB2P gresb heldb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMB1N gresb p1 nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMB2N nb heldb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBIP gres gresb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBIN gres gresb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sha_sc
