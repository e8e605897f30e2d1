* mdac_loop: loop gain of the MDAC amplifier in every phase, with the SHA live beside it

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

* SHA in its own phase, loops closed
xnet vinp vinn resp resn xp xn sump sumn vcm p1 p1b p1e p1eb p2 p2b samp rst vdd vss sha_sc
xamp sump sumn xp xn sha_cm sha_cm p1 p2 p1b p2b rst vcm sha_bias vdd vss ota_fc

* MDAC, amplifier outputs and CMFB cut from the rest of the stage
xmdac xp xn mdac_p mdac_n resp resn mdac_cmo mdac_cmi vrefp vrefn vcm selp selpb seln selnb selz selzb
+ p1 p1b p2 p2b p2e p2eb pc pcc mdac_bias rst vdd vss mdac_core

* Differential cut
vcut_p resp mdac_p dc 0 ac 0
vcut_n resn mdac_n dc 0 ac 0 180
icut_p 0 resp dc 0 ac 0
icut_n 0 resn dc 0 ac 0 180

* Common-mode cut
vcut_cm mdac_cmi mdac_cmo dc 0 ac 0
icut_cm 0 mdac_cmi dc 0 ac 0

* Sub-ADC on the SHA output
xladder vrefp vrefn thh thl refladder
xhigh xp xn thh thl pcc high_p high_n vdd vss comparator
xlow xp xn thl thh pcc low_p low_n vdd vss comparator

* Routes between the SHA, the MDAC and the comparators, estimated
cwire_xp xp vss 20f
cwire_xn xn vss 20f
cwire_rp resp vss 20f
cwire_rn resn vss 20f

* DC fixtures
* Each 1e12 H inductor is a short in the operating point and an open circuit above 1 kHz.
* The switched-capacitor CMFB has no DC path, so an ideal loop holds each output common
* mode at vcm. The summing nodes float while a stage holds or amplifies, so each output is
* closed on its summing node, shifted by half the residue where the MDAC amplifies. The samp
* latch holds in p1 with no defined state, so it is tied to the samp input.
bsha_cm sha_cm_fix 0 v = {vdd/2}*(1 + tanh(2e3*((v(xp) + v(xn))/2 - v(vcm))))
lsha_cm sha_cm_fix sha_cm 1e12
lsha_p xp sump 1e12
lsha_n xn sumn 1e12
lsample samp xnet.held 1e12
bmdac_cm mdac_cm_fix 0 v = {vdd/2}*(1 + tanh(2e3*((v(mdac_p) + v(mdac_n))/2 - v(vcm))))
lmdac_cm mdac_cm_fix mdac_cmo 1e12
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

.control
set num_threads=1
set worst = 180
set worst_cm = 180

foreach index 1 2 3
  if $index = 1
    set case = amplify_d0
    alterparam phase1 = 1
    alterparam phase2 = 0
    alterparam clock_comp = 1
    alterparam sample_input = 0
    alterparam select_plus = 0
    alterparam select_zero = 1
    alterparam residue = 0
  end
  * x = VREF with D = +1 puts the residue at +VREF, the widest output swing in amplification
  if $index = 2
    set case = amplify_d1
    alterparam select_plus = 1
    alterparam select_zero = 0
    alterparam residue = 0.5
  end
  if $index = 3
    set case = storage
    alterparam phase1 = 0
    alterparam phase2 = 1
    alterparam clock_comp = 0
    alterparam select_plus = 0
    alterparam residue = 0
  end
  reset

  * Operating point
  destroy all
  op
  let sha_bias_ua = 1e6*i(vsense_sha)
  let mdac_bias_ua = 1e6*i(vsense_mdac)
  echo "{$case}_sha_bias_ua = $&sha_bias_ua"
  echo "{$case}_mdac_bias_ua = $&mdac_bias_ua"

  * Voltage and then current injection at the cut give the loop gain whatever the loading
  * on either side (Middlebrook).
  foreach mode 1 2
    destroy all

    * Differential loop, then common mode
    if $mode = 1
      alter vcut_p acmag = 1
      alter vcut_n acmag = 1
      ac dec 40 1e3 1e9
      let tv = -(v(mdac_p) - v(mdac_n))/(v(resp) - v(resn))
      alter vcut_p acmag = 0
      alter vcut_n acmag = 0
      alter icut_p acmag = 1
      alter icut_n acmag = 1
      ac dec 40 1e3 1e9
      let ir = ac2.i(vcut_p) - ac2.i(vcut_n)
      let ti = ir/(2 - ir)
      alter icut_p acmag = 0
      alter icut_n acmag = 0
      set prefix = "{$case}"
    else
      alter vcut_cm acmag = 1
      ac dec 40 1e3 1e9
      let tv = -v(mdac_cmo)/v(mdac_cmi)
      alter vcut_cm acmag = 0
      alter icut_cm acmag = 1
      ac dec 40 1e3 1e9
      let ir = ac2.i(vcut_cm)
      let ti = ir/(1 - ir)
      alter icut_cm acmag = 0
      set prefix = "{$case}_cm"
    end
    let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    let low_db = loop_db[0]

    * Margin at every 0 dB crossing
    * A loop that peaks near 0 dB can cross more than once, so the lowest margin over all
    * crossings is kept. The first fall through 0 dB takes 180 deg plus the phase unwrapped
    * from 1 kHz, which keeps the sign of a loop past -180 deg. Later crossings take the
    * angle to -180 deg, since a resonance can carry the unwrapped phase a full turn away.
    * A loop that never crosses gets zero and fails its row.
    let found = 0
    let margin = 180
    let crossing = 0
    let count = length(loop_db)
    let k = 1
    while k < count
      let before = loop_db[k - 1]
      let after = loop_db[k]
      if before*after <= 0
        let part = before/(before - after)
        let phase_here = loop_phase[k - 1] + part*(loop_phase[k] - loop_phase[k - 1])
        if found = 0 & before > 0
          let here = 180 + phase_here
        else
          while phase_here > 180
            let phase_here = phase_here - 360
          end
          while phase_here <= -180
            let phase_here = phase_here + 360
          end
          let here = 180 - abs(phase_here)
        end
        if here < margin
          let margin = here
          let crossing = real(frequency[k - 1])*(real(frequency[k])/real(frequency[k - 1]))^part
        end
        let found = 1
      end
      let k = k + 1
    end
    if found = 0
      let margin = 0
    end
    let crossing_mhz = crossing/1e6
    echo "{$prefix}_loop_db = $&low_db"
    echo "{$prefix}_pm_deg = $&margin"
    echo "{$prefix}_crossover_mhz = $&crossing_mhz"

    if $mode = 1
      let lowest = $worst
      if margin < lowest
        set worst = "$&margin"
      end
    else
      let lowest = $worst_cm
      if margin < lowest
        set worst_cm = "$&margin"
      end
    end
  end
end

echo "pm_deg = $worst"
echo "cm_pm_deg = $worst_cm"
.endc

.end
