* badc_cyclic10: 10-bit cyclic ADC, transistor stage with its logic through d_cosim
* The deck that includes this file defines the model badc_logic_cosim, whose path to the
* compiled logic (build/badc_logic.vvp) only the deck knows.
.subckt badc_cyclic10 VDD VSS VINP VINN VREFP VREFN VCM CLK RST_N
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 VALID

* reset, active high inside
XMRP rst RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN rst RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clocks and bias
XCLK CLK p1 p1b p1e p1eb p2 p2b p2e p2eb pc VDD VSS clkgen
XBIAS VDD VSS ib_sha ib_mdac bias_beta

* stage: SHA, MDAC with its outputs joined to the feedback nodes and its CM loop closed
XSHA VINP VINN resp resn xp xn VCM p1 p1b p1e p1eb p2 p2b samp rst ib_sha VDD VSS sha
XMDAC xp xn resp resn resp resn cmm cmm VREFP VREFN VCM selp selpb seln selnb selz selzb
+ p1 p1b p2 p2b p2e p2eb pc ib_mdac rst VDD VSS mdac_core

* sub-ADC, thresholds at +-VREF/4
XLAD VREFP VREFN thh thl refladder
XHI xp xn thh thl pc hip hin VDD VSS comparator
XLO xp xn thl thh pc lop lon VDD VSS comparator
XSEL hip hin lop lon p1 p1b rst selp selpb seln selnb selz selzb VDD VSS refsel

* routes between the SHA, the MDAC and the comparators, estimated
CWXP xp VSS 20f
CWXN xn VSS 20f
CWRP resp VSS 20f
CWRN resn VSS 20f

* reference and common-mode decoupling, 4 x 50 um MIM (about 20 pF) each
XDP1 VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDP2 VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDP3 VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDP4 VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDN1 VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDN2 VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDN3 VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDN4 VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDC1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDC2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDC3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDC4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* logic: {rst_n, dn, dp, clk} in, {valid, samp, code} out; the logic is clocked by p2
AIN [RST_N lon hip p2] [d_rst_n d_dn d_dp d_clk] badc_to_logic
ALOGIC [d_rst_n d_dn d_dp d_clk] [d_valid d_samp d_code9 d_code8 d_code7 d_code6 d_code5 d_code4
+ d_code3 d_code2 d_code1 d_code0] badc_logic_cosim
AOUT [d_valid d_samp d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [VALID samp DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0] badc_from_logic
* No unknown band in the input bridge: an edge through x reaches Icarus as two posedges.
.model badc_to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model badc_from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.ends badc_cyclic10
