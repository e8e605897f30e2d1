* ota_loop_check: loop margins, input gm and supply current of ota_fc

* Supplies, references and bias
vdd_buffer vdd_buffer 0 {vdd}
vdd_amplifier vdd_amplifier 0 {vdd}
vss vss 0 0
vcm_source vcm_ideal 0 {vcm}
rcm vcm_ideal vcm {rs_ref}
vbias_supply bias_supply 0 {vdd}
ibias_buffer bias_supply ibias_buffer 5u
ibias_amplifier bias_supply ibias_amplifier 5u

* Phase levels, p1 at first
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

* Unity-gain buffer
xbuffer inp inn outp outn cmo cmi p1 p2 p1b p2b rst vcm ibias_buffer vdd_buffer vss ota_fc
cload_p outp 0 1.5p
cload_n outn 0 1.5p
vinject_p inp outp dc 0 ac 0
vinject_n inn outn dc 0 ac 0 180
iinject_p 0 inp dc 0 ac 0
iinject_n 0 inn dc 0 ac 0 180
vinject_cm cmi cmo dc 0 ac 0
iinject_cm 0 cmi dc 0 ac 0

* Amplifier at a feedback factor near 0.35
xamplifier ainp ainn aoutp aoutn acmo acmi p1 p2 p1b p2b rst vcm ibias_amplifier vdd_amplifier vss ota_fc
vamplifier_cm acmo acmi 0
cf_p asum_p aoutp 0.5p
cf_n asum_n aoutn 0.5p
cs_p asum_p 0 0.84p
cs_n asum_n 0 0.84p
caload_p aoutp 0 1.8p
caload_n aoutn 0 1.8p
vainject_p ainp asum_p dc 0 ac 0
vainject_n ainn asum_n dc 0 ac 0 180
iainject_p 0 ainp dc 0 ac 0
iainject_n 0 ainn dc 0 ac 0 180
lafix_p aoutp asum_p 1e12
lafix_n aoutn asum_n 1e12

* Buffer released from reset under running clocks
xsettle soutp soutn soutp soutn scm scm sp1 sp2 sp1b sp2b srst vcm ibias_settle vdd_settle vss ota_fc
vdd_settle vdd_settle 0 {vdd}
ibias_settle bias_supply ibias_settle 5u
csload_p soutp 0 1.5p
csload_n soutn 0 1.5p
vsp1 sp1_drive 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk - 5n - tedge} {1/fclk})
vsp2 sp2_drive 0 pulse(0 {vdd} {0.5/fclk} {tedge} {tedge} {0.5/fclk - 5n - tedge} {1/fclk})
vsp1b sp1b_drive 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/fclk - 5n - tedge} {1/fclk})
vsp2b sp2b_drive 0 pulse({vdd} 0 {0.5/fclk} {tedge} {tedge} {0.5/fclk - 5n - tedge} {1/fclk})
vsrst srst_drive 0 pwl(0 {vdd} 1u {vdd} {1u + tedge} 0)
rsp1 sp1_drive sp1 {rs_clk}
rsp2 sp2_drive sp2 {rs_clk}
rsp1b sp1b_drive sp1b {rs_clk}
rsp2b sp2b_drive sp2b {rs_clk}
rsrst srst_drive srst {rs_clk}

* DC fixtures
* The switched-capacitor feedback has no DC path, so an ideal loop through a large
* inductor holds each output common mode at vcm in the operating point alone.
bcm_fix cm_fix 0 v = {vdd/2}*(1 + tanh(2e3*((v(outp) + v(outn))/2 - v(vcm))))
lcm_fix cm_fix cmo 1e12
bacm_fix acm_fix 0 v = {vdd/2}*(1 + tanh(2e3*((v(aoutp) + v(aoutn))/2 - v(vcm))))
lacm_fix acm_fix acmo 1e12

.control
set num_threads=1

* Operating point
* The input gm is read from the device itself, so this deck runs with --schematic.
op
let gm_input = 1e6*@m.xbuffer.xm1.msky130_fd_pr__nfet_01v8[gm]
let supply = -1e6*i(vdd_buffer)
echo "gm_input_us = $&gm_input"
echo "supply_ua = $&supply"
let level = v(vdd_buffer)
set high = "$&level"
set worst_unity = 180
set worst_cm = 180

foreach phase 1 2
  if $phase = 2
    alter vp1 dc = 0
    alter vp1b dc = $high
    alter vp2 dc = $high
    alter vp2b dc = 0
  end

  * Differential loop of the buffer
  * Voltage and then current injection at the cut give the loop gain free of the loading
  * there (Middlebrook), since the return side is no stiff source at these frequencies.
  destroy all
  alter vinject_p acmag = 1
  alter vinject_n acmag = 1
  ac dec 40 1e3 1e9
  let tv = -(v(outp) - v(outn))/(v(inp) - v(inn))
  alter vinject_p acmag = 0
  alter vinject_n acmag = 0
  alter iinject_p acmag = 1
  alter iinject_n acmag = 1
  ac dec 40 1e3 1e9
  let ir = ac2.i(vinject_p) - ac2.i(vinject_n)
  let ratio = ir/(2 - ir)
  let k = (1 + ac1.tv)/(ratio + 1)
  let loop = (ac1.tv - k)/(1 + k)
  alter iinject_p acmag = 0
  alter iinject_n acmag = 0
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossing when loop_db = 0
  meas ac phase_at find loop_phase at = crossing
  let margin = 180 + phase_at
  let crossing_mhz = crossing/1e6
  let dc_db = loop_db[0]
  echo "unity_gain_p$phase: $&dc_db dB at 1 kHz, crossover $&crossing_mhz MHz, margin $&margin deg"
  let worst = $worst_unity
  if margin < worst
    set worst_unity = "$&margin"
  end

  * Common-mode loop of the buffer
  destroy all
  alter vinject_cm acmag = 1
  ac dec 40 1e3 1e9
  let tv = -v(cmo)/v(cmi)
  alter vinject_cm acmag = 0
  alter iinject_cm acmag = 1
  ac dec 40 1e3 1e9
  let ir = ac2.i(vinject_cm)
  let ratio = ir/(1 - ir)
  let k = (1 + ac1.tv)/(ratio + 1)
  let loop = (ac1.tv - k)/(1 + k)
  alter iinject_cm acmag = 0
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossing when loop_db = 0
  meas ac phase_at find loop_phase at = crossing
  let margin = 180 + phase_at
  let crossing_mhz = crossing/1e6
  let dc_db = loop_db[0]
  echo "common_mode_p$phase: $&dc_db dB at 1 kHz, crossover $&crossing_mhz MHz, margin $&margin deg"
  let worst = $worst_cm
  if margin < worst
    set worst_cm = "$&margin"
  end
end

* Differential loop of the amplifier in p1
alter vp1 dc = $high
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $high
destroy all
alter vainject_p acmag = 1
alter vainject_n acmag = 1
ac dec 40 1e3 1e9
let tv = -(v(asum_p) - v(asum_n))/(v(ainp) - v(ainn))
alter vainject_p acmag = 0
alter vainject_n acmag = 0
alter iainject_p acmag = 1
alter iainject_n acmag = 1
ac dec 40 1e3 1e9
let ir = ac2.i(vainject_p) - ac2.i(vainject_n)
let ratio = ir/(2 - ir)
let k = (1 + ac1.tv)/(ratio + 1)
let loop = (ac1.tv - k)/(1 + k)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossing when loop_db = 0
meas ac phase_at find loop_phase at = crossing
let margin = 180 + phase_at
set margin_amplifier = "$&margin"
let crossing_mhz = crossing/1e6
let dc_db = loop_db[0]
echo "amplifier_p1: $&dc_db dB at 1 kHz, crossover $&crossing_mhz MHz, margin $&margin deg"

* Noise of the buffer against its own input pair, 10 kHz to 100 MHz
destroy all
set sqrnoise
alter vinject_p acmag = 1
alter vinject_n acmag = 1
noise v(outp, outn) vinject_p dec 20 1e4 1e8 1
setplot noise2
let pair = onoise_total.m.xbuffer.xm1.msky130_fd_pr__nfet_01v8 + onoise_total.m.xbuffer.xm2.msky130_fd_pr__nfet_01v8
let noise_factor = sqrt(onoise_total/pair)
echo "noise_factor = $&noise_factor"

* Output common mode after reset
destroy all
tran 2n 12u
let settle_supply = -1e6*i(vdd_settle)
meas tran settle_supply_ua find settle_supply at = 50n
let out_cm = 1e3*((v(soutp) + v(soutn))/2 - v(vcm))
meas tran cm_error_mv avg out_cm from = 10.9u to = 12u
meas tran cm_low_mv min out_cm from = 10.9u to = 12u
meas tran cm_high_mv max out_cm from = 10.9u to = 12u

echo "pm_unity_deg = $worst_unity"
echo "pm_amplifier_deg = $margin_amplifier"
echo "pm_cm_deg = $worst_cm"
.endc

.end
