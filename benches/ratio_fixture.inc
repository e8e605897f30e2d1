* mdac_ratio's three frozen cores and the charge readout; the deck that includes it biases ibs, ibf and ibd
* phase levels
VHI hi 0 {vdd}
VLO lo 0 0

* shared DC levels, each through its source impedance
VREFP refp_s 0 {vrefp}
RREFP refp_s refp {rs_ref}
VREFN refn_s 0 {vrefn}
RREFN refn_s refn {rs_ref}
VCM cm_s 0 {vcm}
RCM cm_s cm {rs_ref}

* sampling state: p2 on, p2e off, p1 off, no reference selected
VXSP xsp 0 dc {vcm} ac 0.5
VXSN xsn 0 dc {vcm} ac -0.5
VOSP osp 0 {vcm}
VOSN osn 0 {vcm}
VSSP xs.smp 0 {vcm}
VSSN xs.smn 0 {vcm}
XS xsp xsn osp osn osp osn cms cms refp refn cm lo hi lo hi lo hi
+ lo hi hi lo lo hi hi ibs lo vdd 0 mdac_core

* amplification state, output driven
VXFP xfp 0 {vcm}
VXFN xfn 0 {vcm}
VOFP ofp 0 dc {vcm} ac 0.5
VOFN ofn 0 dc {vcm} ac -0.5
VSFP xf.smp 0 {vcm}
VSFN xf.smn 0 {vcm}
XF xfp xfn ofp ofn ofp ofn cmf cmf refp refn cm hi lo lo hi lo hi
+ hi lo lo hi lo hi hi ibf lo vdd 0 mdac_core

* amplification state with D = +1, references driven
VXDP xdp 0 {vcm}
VXDN xdn 0 {vcm}
VODP odp 0 {vcm}
VODN odn 0 {vcm}
VRDP rdp 0 dc {vrefp} ac 0.5
VRDN rdn 0 dc {vrefn} ac -0.5
VSDP xd.smp 0 {vcm}
VSDN xd.smn 0 {vcm}
XD xdp xdn odp odn odp odn cmd cmd rdp rdn cm hi lo lo hi lo hi
+ hi lo lo hi lo hi hi ibd lo vdd 0 mdac_core

.control
ac lin 1 100k 100k
let w = 2 * pi * 100e3
let csamp_p = abs(imag(i(vssp))) / (0.5 * w)
let csamp_n = abs(imag(i(vssn))) / (0.5 * w)
let cfb_p = abs(imag(i(vsfp))) / (0.5 * w)
let cfb_n = abs(imag(i(vsfn))) / (0.5 * w)
let cdac_p = abs(imag(i(vsdp))) / (0.5 * w)
let cdac_n = abs(imag(i(vsdn))) / (0.5 * w)
let gain_p = csamp_p / cfb_p
let gain_n = csamp_n / cfb_n
let error_p = 100 * (gain_p / 2 - 1)
let error_n = 100 * (gain_n / 2 - 1)
let worst_signed = error_p
if abs(error_n) > abs(error_p)
  let worst_signed = error_n
end
let error_pct = abs(worst_signed)
let csamp_ff = csamp_p * 1e15
let cfb_ff = cfb_p * 1e15
let dac_ratio_p = cdac_p / cfb_p
let dac_ratio_n = cdac_n / cfb_n
echo "csamp_ff = $&csamp_ff"
echo "cfb_ff = $&cfb_ff"
echo "gain_p = $&gain_p"
echo "gain_n = $&gain_n"
echo "signed_error_pct = $&worst_signed"
echo "dac_ratio_p = $&dac_ratio_p"
echo "dac_ratio_n = $&dac_ratio_n"
echo "error_pct = $&error_pct"
.endc
