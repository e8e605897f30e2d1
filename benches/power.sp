Converter power from a supply ramp, averaged over two conversions after the first VALID
* RST_N is held low through the 1 us ramp and one period more, so the first code also shows
* that the converter comes out of power-up and reset on its own. The first code is flagged, and
* the run ends just after the third, 41 periods in.

.include cells/sha.sp
.include cells/badc_cyclic10.sp
.model badc_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/badc_logic.vvp"]
.param period={1/fclk}
.param vin=0.15
.param release={1u + period}
.csparam vin={vin}
.csparam release={release}

* supply ramp
VDD vdd 0 pwl(0 0 1u {vdd})

* references and common mode through their source impedance
VREFP refp_s 0 {vrefp}
RREFP refp_s vrefp {rs_ref}
VREFN refn_s 0 {vrefn}
RREFN refn_s vrefn {rs_ref}
VCM cm_s 0 {vcm}
RCM cm_s vcm {rs_ref}

* input
VINP inp_s 0 {vcm + vin/2}
RINP inp_s vinp {rs_in}
VINN inn_s 0 {vcm - vin/2}
RINN inn_s vinn {rs_in}

* clock and reset
VCLK clk_s 0 pulse(0 {vdd} {period/2} {tedge} {tedge} {period/2 - tedge} {period})
RCLK clk_s clk {rs_clk}
VRST rst_s 0 pwl(0 0 {release} 0 {release + tedge} {vdd})
RRST rst_s rst_n {rs_clk}

XADC vdd 0 vinp vinn vrefp vrefn vcm clk rst_n
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid badc_cyclic10
CVALID valid 0 20f

* KLU factors the matrix in about half of Sparse 1.3's time, at the same tolerances. bypass
* reuses a device's last evaluation while its terminals move less than the Newton tolerance,
* which took 18% off a converter run and moved its first residue by up to 9 uV.
.option klu bypass=1

.control
save i(VDD) i(VREFP) i(VREFN) i(VCM) v(valid) v(vdd) v(clk) v(refp_s) v(refn_s) v(cm_s) dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
tran 2n 37.8u 0 10n
rusage all
meas tran supply_start find i(VDD) at=20n
meas tran supply_ramp find v(vdd) at=50n
meas tran tvalid when v(valid)=0.9 rise=1
meas tran tclk1 when v(clk)=0.9 rise=10
meas tran tclk2 when v(clk)=0.9 rise=11
let tend = tvalid + 22 * (tclk2 - tclk1)
let total = -(v(vdd) * i(VDD) + v(refp_s) * i(VREFP) + v(refn_s) * i(VREFN) + v(cm_s) * i(VCM))
let from_vdd = -v(vdd) * i(VDD)
let from_refs = -(v(refp_s) * i(VREFP) + v(refn_s) * i(VREFN) + v(cm_s) * i(VCM))
meas tran ptotal avg total from=$&tvalid to=$&tend
meas tran pvdd avg from_vdd from=$&tvalid to=$&tend
meas tran prefs avg from_refs from=$&tvalid to=$&tend
* energy of the first conversion after wake-up, from RST_N rising to the first VALID
meas tran wake_energy integ total from=$&release to=$&tvalid
let treadout = tvalid + 400n
let code = 0
let bit = 1
foreach k 0 1 2 3 4 5 6 7 8 9
  meas tran level find v(dout$k) at=$&treadout
  if level > 0.9
    let code = code + bit
  end
  let bit = bit * 2
end
let supply_start_ua = -supply_start * 1e6
let supply_ramp_v = supply_ramp
let valid_us = tvalid * 1e6
let power_mw = ptotal * 1e3
let vdd_mw = pvdd * 1e3
let refs_uw = prefs * 1e6
let wake_energy_nj = wake_energy * 1e9
let wake_us = (tvalid - release) * 1e6
echo "supply_start_ua = $&supply_start_ua"
echo "supply_ramp_v = $&supply_ramp_v"
echo "valid_us = $&valid_us"
echo "vin_v = $&vin"
echo "first_code = $&code"
echo "vdd_mw = $&vdd_mw"
echo "refs_uw = $&refs_uw"
echo "power_mw = $&power_mw"
echo "wake_us = $&wake_us"
echo "wake_energy_nj = $&wake_energy_nj"
.endc
.end
