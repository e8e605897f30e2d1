* loop_fixture: the stage around the amplifier under test in sha_loop and mdac_loop.
* Both benches include it, then add their own SHA and MDAC instances, the cut, and the
* common-mode holds that depend on where the cut is.

.param phase1=0
.param phase2=1
.param clock_comp=0
.param sample_input=0
.param select_plus=0
.param select_zero=0
.param residue=0

* Supplies, references and bias
vdd vdd 0 {vdd}
vss vss 0 0
vrefp_source vrefp_ideal 0 {vrefp}
vrefn_source vrefn_ideal 0 {vrefn}
vcm_source vcm_ideal 0 {vcm}
rrefp vrefp_ideal vrefp {rs_ref}
rrefn vrefn_ideal vrefn {rs_ref}
rcm vcm_ideal vcm {rs_ref}
xbias vdd vss ib_sha ib_mdac bias_beta
vsense_sha ib_sha sha_bias 0
vsense_mdac ib_mdac mdac_bias 0

* On-chip decoupling, as at the top level
xdecouple_p1 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecouple_p2 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecouple_p3 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecouple_p4 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecouple_n1 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecouple_n2 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecouple_n3 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecouple_n4 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecouple_c1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecouple_c2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecouple_c3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecouple_c4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Input at vcm through rs_in
vinp_source vinp_ideal 0 {vcm}
vinn_source vinn_ideal 0 {vcm}
rinp vinp_ideal vinp {rs_in}
rinn vinn_ideal vinn {rs_in}

* Phase levels
* Every case is a static state of the phases, so the early phases follow their own phase and
* pc is low only while the MDAC stores its offset.
vp1 p1_drive 0 {vdd*phase1}
vp1b p1b_drive 0 {vdd*(1 - phase1)}
vp2 p2_drive 0 {vdd*phase2}
vp2b p2b_drive 0 {vdd*(1 - phase2)}
vpc pc_drive 0 {vdd*clock_comp}
vrst rst_drive 0 0
vsamp samp_drive 0 {vdd*sample_input}
rp1 p1_drive p1 {rs_clk}
rp1b p1b_drive p1b {rs_clk}
rp1e p1_drive p1e {rs_clk}
rp1eb p1b_drive p1eb {rs_clk}
rp2 p2_drive p2 {rs_clk}
rp2b p2b_drive p2b {rs_clk}
rp2e p2_drive p2e {rs_clk}
rp2eb p2b_drive p2eb {rs_clk}
rpc pc_drive pc {rs_clk}
rrst rst_drive rst {rs_clk}
rsamp samp_drive samp {rs_clk}

* Reference selection, gated by p1
vselp selp_drive 0 {vdd*phase1*select_plus}
vselpb selpb_drive 0 {vdd*(1 - phase1*select_plus)}
vseln seln_drive 0 0
vselnb selnb_drive 0 {vdd}
vselz selz_drive 0 {vdd*phase1*select_zero}
vselzb selzb_drive 0 {vdd*(1 - phase1*select_zero)}
rselp selp_drive selp {rs_clk}
rselpb selpb_drive selpb {rs_clk}
rseln seln_drive seln {rs_clk}
rselnb selnb_drive selnb {rs_clk}
rselz selz_drive selz {rs_clk}
rselzb selzb_drive selzb {rs_clk}

* Sub-ADC on the SHA output
xladder vrefp vrefn thh thl refladder
xhigh xp xn thh thl pc high_p high_n vdd vss comparator
xlow xp xn thl thh pc low_p low_n vdd vss comparator

* Routes between the SHA, the MDAC and the comparators, estimated
cwire_xp xp vss 20f
cwire_xn xn vss 20f
cwire_rp resp vss 20f
cwire_rn resn vss 20f

* DC fixtures
* Each 1e12 H inductor is a short in the operating point and an open circuit above 1 kHz.
* The summing nodes float while a stage holds or amplifies, so each output is closed on its
* summing node, shifted by half the residue where the MDAC amplifies. The samp latch holds in
* p1 with no defined state, so it is tied to the samp input.
lsha_p xp sump 1e12
lsha_n xn sumn 1e12
lsample samp xnet.held 1e12
vshift_p resp mdac_shift_p {residue/2}
vshift_n resn mdac_shift_n {-residue/2}
lmdac_p mdac_shift_p xmdac.smp 1e12
lmdac_n mdac_shift_n xmdac.smn 1e12

* Start points for the main nodes
* With the residue at +VREF the operating point did not converge from zero at ss_hot.
.nodeset v(xp)={vcm} v(xn)={vcm} v(sump)={vcm} v(sumn)={vcm} v(xmdac.smp)={vcm} v(xmdac.smn)={vcm}
.nodeset v(resp)={vcm + residue/2} v(resn)={vcm - residue/2}

* The comparators' latches are bistable and may settle at mid-rail, so each is held in the
* state that the decision of the held x leaves: the upper one decides high only for D = +1,
* the lower one always decides high, and both precharge while pc is low.
vhigh_left high_left 0 {vdd*(1 - clock_comp*select_plus)}
vhigh_right high_right 0 {vdd*(1 - clock_comp*(1 - select_plus))}
vhigh_latch high_latch 0 {vdd*select_plus}
vlow_left low_left 0 {vdd*(1 - clock_comp)}
lhigh_left high_left xhigh.ol 1e12
lhigh_right high_right xhigh.or 1e12
lhigh_latch high_latch xhigh.q 1e12
llow_left low_left xlow.ol 1e12
llow_right vdd xlow.or 1e12
llow_latch vdd xlow.q 1e12

