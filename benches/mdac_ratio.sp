MDAC gain-of-two ratio from the charge into the summing nodes
* Three copies of the core, each frozen in one state by DC phase levels. The summing nodes and
* the outputs are held by separate sources and only the summing node's current is counted.
* XS: just after p2e falls, x driven (C_samp). XF: p1, output driven (C_fb). XD: p1 with D = +1,
* references driven (C_dac). Drive is differential, so cross-coupling between the halves counts.

.param fac=100k

VDD vdd 0 {vdd}
XBIAS1 vdd 0 ibs ibf bias_beta
XBIAS2 vdd 0 ibd ibspare bias_beta
XMSPARE ibspare ibspare 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.include benches/ratio_fixture.inc
.end
