* comparator: decision time and kickback at 1 mV about the +125 mV threshold

* supply and references
vsupply vdd 0 {vdd}
vrefp_source vrefp_bench 0 {vrefp}
vrefn_source vrefn_bench 0 {vrefn}
rrefp vrefp_bench vrefp {rs_ref}
rrefn vrefn_bench vrefn {rs_ref}
xladder vrefp vrefn thp thn refladder

* input: +126 mV for the decisions at 100 and 500 ns, +124 mV at 300 and 700 ns
vinp_source inp_bench 0 pwl(0 {vcm+0.063} 250n {vcm+0.063} 251n {vcm+0.062} 450n {vcm+0.062} 451n {vcm+0.063} 650n {vcm+0.063} 651n {vcm+0.062})
vinn_source inn_bench 0 pwl(0 {vcm-0.063} 250n {vcm-0.063} 251n {vcm-0.062} 450n {vcm-0.062} 451n {vcm-0.063} 650n {vcm-0.063} 651n {vcm-0.062})
rinp inp_bench inp {rs_in}
rinn inn_bench inn {rs_in}
chold_p inp 0 1p
chold_n inn 0 1p

* comparator clock, rising at 100, 300, 500 and 700 ns
vpc_source pc_bench 0 pulse(0 {vdd} 100n {tedge} {tedge} {100n-tedge} 200n)
rpc pc_bench pc {rs_clk}

* hi and lo comparators on the same input, as in the converter
xhi inp inn thp thn pc hip hin vdd 0 comparator
xlo inp inn thn thp pc lop lon vdd 0 comparator

* next stage: refsel and the logic bridge inputs
xsel hip hin lop lon 0 vdd 0 selp selpb seln selnb selz selzb vdd 0 refsel
cbridge_hp hip 0 20f
cbridge_hn hin 0 20f
cbridge_lp lop 0 20f
cbridge_ln lon 0 20f
cselp selp 0 60f
cselpb selpb 0 60f
cseln seln 0 60f
cselnb selnb 0 60f
cselz selz 0 60f
cselzb selzb 0 60f

.control
set num_threads=1
save vdd pc hip thp thn i(vrefp_source)
tran 10p 800n 0 10p
let half = 0.5 * v(vdd)[0]

* ladder current and taps just after the start
meas tran ladder_current find i(vrefp_source) at=5n
meas tran thp_start find v(thp) at=5n
meas tran thn_start find v(thn) at=5n
let ladder_ua = -1e6 * ladder_current
let thp_v = thp_start
let thn_v = thn_start
let threshold_mv = 1000 * (thp_start - thn_start)
echo "ladder_ua = $&ladder_ua"
echo "thp_v = $&thp_v"
echo "thn_v = $&thn_v"
echo "threshold_mv = $&threshold_mv"

* second pair of decisions, read while the latch holds them
meas tran high_read find v(hip) at=650n
meas tran low_read find v(hip) at=799n
let correct = (high_read gt half) * (low_read lt half)
echo "correct = $&correct"

* Time a decision only when it is right, since a wrong one leaves no edge to time.
let decide_ns = 1000
if correct gt 0.5
  meas tran rise_delay trig v(pc) val=$&half td=450n rise=1 targ v(hip) val=$&half td=450n rise=1
  meas tran fall_delay trig v(pc) val=$&half td=650n rise=1 targ v(hip) val=$&half td=650n fall=1
  let decide_ns = 1e9 * max(rise_delay, fall_delay)
end
echo "decide_ns = $&decide_ns"

* tap disturbance through the third decision and the reset after it
meas tran thp_quiet find v(thp) at=495n
meas tran thn_quiet find v(thn) at=495n
meas tran thp_high max v(thp) from=495n to=640n
meas tran thp_low min v(thp) from=495n to=640n
meas tran thn_high max v(thn) from=495n to=640n
meas tran thn_low min v(thn) from=495n to=640n
let kick = max(abs(thp_high - thp_quiet), abs(thp_low - thp_quiet))
let kick = max(kick, max(abs(thn_high - thn_quiet), abs(thn_low - thn_quiet)))
let kickback_mv = 1000 * kick
echo "kickback_mv = $&kickback_mv"

* the part of it that moves the threshold
let tap_difference = v(thp) - v(thn)
meas tran difference_quiet find tap_difference at=495n
meas tran difference_high max tap_difference from=495n to=640n
meas tran difference_low min tap_difference from=495n to=640n
let kickback_diff_mv = 1000 * max(abs(difference_high - difference_quiet), abs(difference_low - difference_quiet))
echo "kickback_diff_mv = $&kickback_diff_mv"
.endc

.end
