Stage offset: one pass of SHA and MDAC at Vin = 0 with D = 0
* The SHA samples Vin = 0 in one p1 and holds it in p2 while the MDAC samples it; the residue
* at the end of the next p1 is the converter's input-referred offset, since the loop adds the
* stage's offset with weights 1, 1/2, 1/4 and so on.

.include cells/sha.sp
.param period={1/fclk}
.param xin=0
.param dh=0
.param dl=1

VDD vdd 0 {vdd}

* The converter's reset inverter, clock generator, bias, SHA and MDAC, in the converter's order:
* mismatch draws follow the order of instances, so a seed gives these blocks the same draws here
* as in the converter run at Vin = 0 (conv_offset) that this figure is compared with.
XMRP rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN rst rst_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLK clk p1 p1b p1e p1eb p2 p2b p2e p2eb pc vdd 0 clkgen
XBIAS vdd 0 ib_sha ib_mdac bias_beta
XSHA vinp vinn resp resn xp xn vcm p1 p1b p1e p1eb p2 p2b samp rst ib_sha vdd 0 sha
XMDAC xp xn resp resn resp resn cmm cmm vrefp vrefn vcm selp selpb seln selnb selz selzb
+ p1 p1b p2 p2b p2e p2eb pc ib_mdac rst vdd 0 mdac_core
XSEL hip hin lop lon p1 p1b rst selp selpb seln selnb selz selzb vdd 0 refsel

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
VRST rst_s 0 pwl(0 0 {1.25*period} 0 {1.25*period+tedge} {vdd})
RRST rst_s rst_n {rs_clk}
VSAMP samp_s 0 pwl(0 {vdd} {2.7*period} {vdd} {2.7*period+tedge} 0)
RSAMP samp_s samp {rs_clk}

* D = 0, as both latches would hold it for x = 0
VHIP hip 0 {dh*vdd}
VHIN hin 0 {(1-dh)*vdd}
VLOP lop 0 {dl*vdd}
VLON lon 0 {(1-dl)*vdd}


* two comparators' clock inputs at the far end of the route
CPCC pc 0 30f

* KLU factors the matrix in about half of Sparse 1.3's time, at the same tolerances
.option klu

.control
save v(resp) v(resn) v(p1) i(VDD)
* the step may grow to 5 ns between edges, with accuracy left to reltol and the truncation error
tran 1n 2.4u 0 5n
meas tran supply_start find i(VDD) at=20n
meas tran tp1 when v(p1)=0.9 fall=3
let tread = tp1 - 5n
let resd = v(resp) - v(resn)
meas tran vos find resd at=$&tread
let supply_start_ua = -supply_start * 1e6
let vos_mv = vos * 1000
let vos_pass_mv = vos_mv / 2
echo "supply_start_ua = $&supply_start_ua"
echo "vos_pass_mv = $&vos_pass_mv"
echo "vos_mv = $&vos_mv"
.endc
.end
