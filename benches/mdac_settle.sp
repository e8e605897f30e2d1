MDAC residue settling through a real p2 then p1, loaded by the SHA
* The SHA samples x in one p1 and holds it in p2 while the MDAC samples it, then p1 is held
* for 1 us, over 20 time constants at ss_cold (tau 46 ns). The error is the residue 350 ns after
* p1 rises against its value at the end of that long p1. D comes from the ideal decision on x
* through refsel.

.include cells/sha.sp
.param period={1/fclk}
.csparam tstop={3*period + 1u}
.csparam tend={3*period + 1u - 10n}
.param xin=0.127
.param dh=1
.param dl=1

VDD vdd 0 {vdd}
XBIAS vdd 0 ib_sha ib_mdac bias_beta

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

* two reset periods, the sampling p1, the p2 that the MDAC samples in, then the long p1
VCLK clk_s 0 pwl(0 {vdd} {period/2} {vdd} {period/2+tedge} 0 {period} 0 {period+tedge} {vdd}
+ {1.5*period} {vdd} {1.5*period+tedge} 0 {2*period} 0 {2*period+tedge} {vdd}
+ {2.5*period} {vdd} {2.5*period+tedge} 0 {3*period} 0 {3*period+tedge} {vdd})
RCLK clk_s clk {rs_clk}
VRST rst_s 0 pwl(0 {vdd} {1.25*period} {vdd} {1.25*period+tedge} 0)
RRST rst_s rst {rs_clk}
VSAMP samp_s 0 pwl(0 {vdd} {2.7*period} {vdd} {2.7*period+tedge} 0)
RSAMP samp_s samp {rs_clk}

* decisions held as the SR latches would hold them
VHIP hip 0 {dh*vdd}
VHIN hin 0 {(1-dh)*vdd}
VLOP lop 0 {dl*vdd}
VLON lon 0 {(1-dl)*vdd}

XCLK clk p1 p1b p1e p1eb p2 p2b p2e p2eb pc vdd 0 clkgen
XSEL hip hin lop lon p1 p1b rst selp selpb seln selnb selz selzb vdd 0 refsel
XSHA vinp vinn resp resn xp xn vcm p1 p1b p1e p1eb p2 p2b samp rst ib_sha vdd 0 sha
XMDAC xp xn resp resn resp resn cmm cmm vrefp vrefn vcm selp selpb seln selnb selz selzb
+ p1 p1b p2 p2b p2e p2eb pc ib_mdac rst vdd 0 mdac_core

* two comparators' clock inputs at the far end of the route
CPCC pc 0 30f

* KLU factors the matrix in about half of Sparse 1.3's time, at the same tolerances
.option klu

.control
save v(resp) v(resn) v(p1) i(VDD)
* worst case kept in shell variables, which outlive each run's plot
set worst = 0
set worst_signed = 0
set worst_x = 0
set worst_start = 0
set worst_tau = 0
set worst_slew = 0
set first_supply = 0
set stop_time = "$&tstop"
set end_time = "$&tend"
foreach x 0.127 -0.127 0.123 -0.123 0.25 -0.25 0.5 -0.5
  alterparam xin = $x
  let xv = $x
  if xv > 0.125
    alterparam dh = 1
  else
    alterparam dh = 0
  end
  if xv > -0.125
    alterparam dl = 1
  else
    alterparam dl = 0
  end
  reset
  tran 1n $stop_time 0 5n
  let resd = v(resp) - v(resn)
  * each case's residue for the datasheet's settling plot
  wrdata settle_$x resd v(p1)
  meas tran supply_start find i(VDD) at=20n
  meas tran tp1 when v(p1)=0.9 rise=3
  let t150 = tp1 + 150n
  let t250 = tp1 + 250n
  let t350 = tp1 + 350n
  meas tran vstart find resd at=$&tp1
  meas tran v150 find resd at=$&t150
  meas tran v250 find resd at=$&t250
  meas tran v350 find resd at=$&t350
  meas tran vend find resd at=$end_time
  let error = v350 - vend
  let e0 = abs(vstart - vend)
  let e1 = abs(v150 - vend)
  let e2 = abs(v250 - vend)
  let tau = 0
  let slew = 0
  if e2 > 0
    if e1 > e2
      let tau = 100n / ln(e1 / e2)
      let slew = 150n - tau * ln(e0 / e1)
    end
  end
  if slew < 0
    let slew = 0
  end
  let supply_ua = -supply_start * 1e6
  set first_supply = "$&supply_ua"
  let error_case_mv = 1000 * error
  echo "case x = $x: error_mv = $&error_case_mv, supply_start_ua = $&supply_ua"
  let magnitude = abs(error)
  let previous = $worst
  if magnitude > previous
    set worst = "$&magnitude"
    set worst_signed = "$&error"
    set worst_x = $x
    set worst_start = "$&vstart"
    set worst_tau = "$&tau"
    set worst_slew = "$&slew"
  end
  destroy all
end
let error_mv = $worst * 1000
let signed_error_mv = $worst_signed * 1000
let start_mv = $worst_start * 1000
let tau_ns = $worst_tau * 1e9
let slew_ns = $worst_slew * 1e9
echo "supply_start_ua = $first_supply"
echo "worst_x = $worst_x"
echo "signed_error_mv = $&signed_error_mv"
echo "start_mv = $&start_mv"
echo "tau_ns = $&tau_ns"
echo "slew_ns = $&slew_ns"
echo "error_mv = $&error_mv"
.endc
.end
