* mdac_ota's amplification configuration, fixture and readout; the deck that includes it feeds ibias through vbias_sense
* Supplies, references and bias
vdd vdd 0 {vdd}
vss vss 0 0
vcm_source vcm_ideal 0 {vcm}
rcm vcm_ideal vcm {rs_ref}

vrefp_source vrefp_ideal 0 {vrefp}
vrefn_source vrefn_ideal 0 {vrefn}
rrefp vrefp_ideal vrefp {rs_ref}
rrefn vrefn_ideal vrefn {rs_ref}

* Amplification phase levels
vp1 p1_drive 0 {vdd}
vp2 p2_drive 0 0
vp1b p1b_drive 0 0
vp2b p2b_drive 0 {vdd}
vrst rst_drive 0 0
rp1 p1_drive p1 {rs_clk}
rp2 p2_drive p2 {rs_clk}
rp1b p1b_drive p1b {rs_clk}
rp2b p2b_drive p2b {rs_clk}
rrst rst_drive rst {rs_clk}

xota inp inn outp outn cmo cmi p1 p2 p1b p2b rst vcm ibias vdd vss ota_fc
vloop_cm cmo cmi 0

* Feedback and sampling capacitors, D = +1
xcf_p inp outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf_n inn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs_p inp vrefp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs_n inn vrefn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* SHA sampling load, with bottom plate and wire
xcl_p vcm outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcl_n vcm outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cwire_p outp 0 0.3p
cwire_n outn 0 0.3p

* Output short for the transconductance run, open (1e15 ohm) for the gain runs
vsense outp short_p 0
rshort short_p outn {rshort}

* DC point fixture
* The inductors close each output on its input at DC only, shifted by half the output offset,
* while the 1 F capacitors carry the test signal onto the summing nodes at 1 Hz.
vshift_p shift_p outp {-vod/2}
vshift_n shift_n outn {vod/2}
lfix_p shift_p inp 1e12
lfix_n shift_n inn 1e12
cdrive_p inp drive_p 1
cdrive_n inn drive_n 1
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac 0.5 180

* The switched-capacitor feedback has no DC path, so an ideal loop through a large
* inductor holds the output common mode at vcm in the operating point alone.
bcm_fix cm_fix 0 v = {vdd/2}*(1 + tanh(2e3*((v(outp) + v(outn))/2 - v(vcm))))
lcm_fix cm_fix cmo 1e12
.nodeset v(outp)={vcm + vod/2} v(outn)={vcm - vod/2} v(inp)={vcm} v(inn)={vcm}

.control
set num_threads=1
op
let bias_ua = 1e6 * i(vbias_sense)
echo "bias_ua = $&bias_ua"
destroy all
let worst = 1000
foreach offset -0.5 -0.25 0 0.25 0.5
  destroy all
  alterparam vod = $offset
  reset
  ac lin 1 1 1
  let gain = db(mag((v(outp) - v(outn))/(v(inp) - v(inn))))
  let value = gain
  if value < worst
    let worst = value
  end
  if $offset = -0.5
    echo "gain_db_m050 = $&value"
  end
  if $offset = -0.25
    echo "gain_db_m025 = $&value"
  end
  if $offset = 0
    echo "gain_db_0 = $&value"
  end
  if $offset = 0.25
    echo "gain_db_p025 = $&value"
  end
  if $offset = 0.5
    echo "gain_db_p050 = $&value"
  end
end
echo "gain_db = $&worst"

* gm of the input pair at vod = 0: with the outputs shorted, the short carries gm x vid / 2
destroy all
alterparam vod = 0
alterparam rshort = 1e-3
reset
ac lin 1 1 1
let gm = 2 * mag(i(vsense)) / mag(v(inp) - v(inn))
let gm_us = gm * 1e6
echo "gm_us = $&gm_us"
.endc
