* comparator: decision time and kickback at 1 mV about the +125 mV threshold

* supply and references
vsupply vdd 0 {vdd}
vrefp_source vrefp_bench 0 {vrefp}
vrefn_source vrefn_bench 0 {vrefn}
rrefp vrefp_bench vrefp {rs_ref}
rrefn vrefn_bench vrefn {rs_ref}
xladder vrefp vrefn thp thn refladder

* input: +115 mV for the decision at 20 ns, +126 mV at 220 ns, +124 mV at 420 ns
* The first decision is 10 mV under the threshold, so the latch is surely low before the timed
* rising decision and that decision always leaves an edge to time.
vinp_source inp_bench 0 pwl(0 {vcm+0.0575} 150n {vcm+0.0575} 151n {vcm+0.063} 350n {vcm+0.063} 351n {vcm+0.062})
vinn_source inn_bench 0 pwl(0 {vcm-0.0575} 150n {vcm-0.0575} 151n {vcm-0.063} 350n {vcm-0.063} 351n {vcm-0.062})
vshift_p inp_shifted inp_bench dc 0
vshift_n inn_shifted inn_bench dc 0
rinp inp_shifted inp {rs_in}
rinn inn_shifted inn {rs_in}
chold_p inp 0 1p
chold_n inn 0 1p

* comparator clock, rising at 20, 220 and 420 ns
.param pc_delay=20n
vpc_source pc_bench 0 pulse(0 {vdd} {pc_delay} {tedge} {tedge} {100n-tedge} 200n)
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
save vdd pc hip thp thn inp inn i(vrefp_source) i(vsupply)
tran 10p 520n 0 10p
let half = 0.5 * v(vdd)[0]

* supply and ladder currents and taps just after the start
meas tran supply_start find i(vsupply) at=5n
let supply_start_ua = -1e6 * supply_start
echo "supply_start_ua = $&supply_start_ua"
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

* the 1 mV decisions, read while the latch holds them
meas tran low_start find v(hip) at=215n
meas tran high_read find v(hip) at=419n
meas tran low_read find v(hip) at=519n
let correct = (high_read gt half) * (low_read lt half)
echo "correct = $&correct"

* input against the taps just before each timed decision, kickback included
let overdrive = (v(inp) - v(inn)) - (v(thp) - v(thn))
meas tran rise_over find overdrive at=219n
meas tran fall_over find overdrive at=419n
let rise_overdrive_mv = 1000 * rise_over
let fall_overdrive_mv = 1000 * fall_over
echo "rise_overdrive_mv = $&rise_overdrive_mv"
echo "fall_overdrive_mv = $&fall_overdrive_mv"

* Time a decision only when it is right, since a wrong one leaves no edge to time.
let decide_ns = 1000
if (correct gt 0.5) & (low_start lt half)
  meas tran rise_delay trig v(pc) val=$&half td=200n rise=1 targ v(hip) val=$&half td=200n rise=1
  meas tran fall_delay trig v(pc) val=$&half td=400n rise=1 targ v(hip) val=$&half td=400n fall=1
  let decide_ns = 1e9 * max(rise_delay, fall_delay)
end
echo "decide_ns = $&decide_ns"

* tap disturbance through the rising decision and the reset after it
meas tran thp_quiet find v(thp) at=215n
meas tran thn_quiet find v(thn) at=215n
meas tran thp_high max v(thp) from=215n to=360n
meas tran thp_low min v(thp) from=215n to=360n
meas tran thn_high max v(thn) from=215n to=360n
meas tran thn_low min v(thn) from=215n to=360n
let kick = max(abs(thp_high - thp_quiet), abs(thp_low - thp_quiet))
let kick = max(kick, max(abs(thn_high - thn_quiet), abs(thn_low - thn_quiet)))
let kickback_mv = 1000 * kick
echo "kickback_mv = $&kickback_mv"

* the part of it that moves the threshold
let tap_difference = v(thp) - v(thn)
meas tran difference_quiet find tap_difference at=215n
meas tran difference_high max tap_difference from=215n to=360n
meas tran difference_low min tap_difference from=215n to=360n
let kickback_diff_mv = 1000 * max(abs(difference_high - difference_quiet), abs(difference_low - difference_quiet))
echo "kickback_diff_mv = $&kickback_diff_mv"

* Comparator threshold against the taps, by bisection over +-8 mV in nine steps (31 uV)
* Each step is one decision at 5 ns from the operating point with the taps at rest, so this is
* the threshold from rest. The decisions above start from what the last decision and reset
* left, and can sit on either side of it. The bounds are shell variables, since each step's
* tran opens a plot of its own.
set below = -8e-3
set above = 8e-3
set middle = 0
set half_volts = "$&half"
set tap_volts = "$&threshold_mv"
alterparam pc_delay = 5n
reset
foreach step 1 2 3 4 5 6 7 8 9
  let middle = ($below + $above) / 2
  let shift_half = ($tap_volts / 1000 + middle - 0.115) / 2
  let shift_half_n = -shift_half
  alter vshift_p dc = $&shift_half
  alter vshift_n dc = $&shift_half_n
  set middle = "$&middle"
  tran 10p 15n 0 10p
  meas tran decision find v(hip) at=14n
  if decision gt $half_volts
    set above = $middle
  else
    set below = $middle
  end
end
let offset_mv = 1000 * ($below + $above) / 2
echo "offset_mv = $&offset_mv"
.endc

.end
