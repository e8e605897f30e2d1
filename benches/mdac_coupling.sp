Residue error from the comparator-clock route that passes the MDAC's array
* Three equal stages share one clock generator. The route of the first is held quiet, the
* second carries pc (rising as p2e falls, when the summing nodes are let go) and the third
* its complement (falling at that instant). Each one's residue at the end of p1 is compared
* with the quiet one's.

.include cells/sha.sp
.param period={1/fclk}
.param xin=0.1
.param dh=0
.param dl=1

VDD vdd 0 {vdd}
XBIASQ vdd 0 ibsq ibmq bias_beta
XBIASR vdd 0 ibsr ibmr bias_beta
XBIASF vdd 0 ibsf ibmf bias_beta

* references and common mode through their source impedance
VREFP refp_s 0 {vrefp}
RREFP refp_s vrefp {rs_ref}
VREFN refn_s 0 {vrefn}
RREFN refn_s vrefn {rs_ref}
VCM cm_s 0 {vcm}
RCM cm_s vcm {rs_ref}

* input x about vcm through rs_in
VINP inp_s 0 {vcm + xin/2}
RINP inp_s vinp {rs_in}
VINN inn_s 0 {vcm - xin/2}
RINN inn_s vinn {rs_in}

* Reset ends inside the second p1, in which the SHA samples. The MDAC samples in the next p2 and
* amplifies in the third p1, which is read 5 ns before it ends, so the run stops just after.
VCLK clk_s 0 pulse({vdd} 0 {period/2} {tedge} {tedge} {period/2 - tedge} {period})
RCLK clk_s clk {rs_clk}
VRST rst_s 0 pwl(0 {vdd} {1.25*period} {vdd} {1.25*period+tedge} 0)
RRST rst_s rst {rs_clk}
VSAMP samp_s 0 pwl(0 {vdd} {2.7*period} {vdd} {2.7*period+tedge} 0)
RSAMP samp_s samp {rs_clk}

* D = 0, as both latches would hold it for x = 0.1 V
VHIP hip 0 {dh*vdd}
VHIN hin 0 {(1-dh)*vdd}
VLOP lop 0 {dl*vdd}
VLON lon 0 {(1-dl)*vdd}

XCLK clk p1 p1b p1e p1eb p2 p2b p2e p2eb pc vdd 0 clkgen
XSEL hip hin lop lon p1 p1b rst selp selpb seln selnb selz selzb vdd 0 refsel

* complement of pc for the falling-edge copy, a driver like clkgen's own
XMIP pcb pc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN pcb pc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* quiet
XSHAQ vinp vinn resqp resqn xqp xqn vcm p1 p1b p1e p1eb p2 p2b samp rst ibsq vdd 0 sha
XMDACQ xqp xqn resqp resqn resqp resqn cmq cmq vrefp vrefn vcm selp selpb seln selnb selz selzb
+ p1 p1b p2 p2b p2e p2eb 0 ibmq rst vdd 0 mdac_core

* route rising at the sampling instant
XSHAR vinp vinn resrp resrn xrp xrn vcm p1 p1b p1e p1eb p2 p2b samp rst ibsr vdd 0 sha
XMDACR xrp xrn resrp resrn resrp resrn cmr cmr vrefp vrefn vcm selp selpb seln selnb selz selzb
+ p1 p1b p2 p2b p2e p2eb pc ibmr rst vdd 0 mdac_core
CPCR pc 0 30f

* route falling at the sampling instant
XSHAF vinp vinn resfp resfn xfp xfn vcm p1 p1b p1e p1eb p2 p2b samp rst ibsf vdd 0 sha
XMDACF xfp xfn resfp resfn resfp resfn cmf cmf vrefp vrefn vcm selp selpb seln selnb selz selzb
+ p1 p1b p2 p2b p2e p2eb pcb ibmf rst vdd 0 mdac_core
CPCF pcb 0 30f

* Route capacitance: a fourth core held in p1 with D = 0, its route driven at 1 MHz, its
* summing nodes, outputs and inputs held, so that each hold source carries only what the route
* puts onto its summing node
XBIASA vdd 0 ibsa ibma bias_beta
XMSPA ibsa ibsa 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDACA vcm vcm resap resan vcm vcm cma cma vrefp vrefn vcm 0 vdd 0 vdd vdd 0
+ vdd 0 0 vdd 0 vdd aroute ibma 0 vdd 0 mdac_core
VAROUTE aroute 0 dc 0 ac 1
VHOLDP xmdaca.smp hold_p 0
VHOLDN xmdaca.smn hold_n 0
VHOLDPS hold_p 0 {vcm}
VHOLDNS hold_n 0 {vcm}

* KLU factors the matrix in about half of Sparse 1.3's time, at the same tolerances
.option klu

.control
save v(resqp) v(resqn) v(resrp) v(resrn) v(resfp) v(resfn) v(p1) i(VDD) i(VHOLDP) i(VHOLDN)
* the step may grow to 5 ns between edges, with accuracy left to reltol and the truncation error
tran 1n 2.4u 0 5n
meas tran supply_start find i(VDD) at=20n
meas tran tp1 when v(p1)=0.9 fall=3
let tread = tp1 - 5n
let quiet = v(resqp) - v(resqn)
let rising = v(resrp) - v(resrn)
let falling = v(resfp) - v(resfn)
meas tran vq find quiet at=$&tread
meas tran vr find rising at=$&tread
meas tran vf find falling at=$&tread
* common-mode kick, which shows that the route does reach the summing nodes
let kick = (v(resrp) + v(resrn) - v(resqp) - v(resqn)) / 2
meas tran cm_kick find kick at=$&tread
let cm_kick_uv = cm_kick * 1e6
echo "cm_kick_uv = $&cm_kick_uv"
let supply_start_ua = -supply_start * 1e6 / 4
let rise_mv = (vr - vq) * 1000
let fall_mv = (vf - vq) * 1000
let error_mv = abs(rise_mv)
if abs(fall_mv) > error_mv
  let error_mv = abs(fall_mv)
end
let residue_mv = vq * 1000
echo "supply_start_ua = $&supply_start_ua"
echo "residue_mv = $&residue_mv"
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "error_mv = $&error_mv"

destroy all
ac lin 1 1meg 1meg
let route_smp_af = 1e18 * mag(i(VHOLDP)) / (2 * pi * 1e6)
let route_smn_af = 1e18 * mag(i(VHOLDN)) / (2 * pi * 1e6)
let route_difference_af = abs(route_smp_af - route_smn_af)
echo "route_smp_af = $&route_smp_af"
echo "route_smn_af = $&route_smn_af"
echo "route_difference_af = $&route_difference_af"
.endc
.end
