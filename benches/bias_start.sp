* bias_beta start-up from supply ramps of 1 us and 100 us

.param ramp=1u

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Xbias vdd 0 ib_sha ib_mdac bias_beta

* OTA input diodes as loads
Vsense_sha ib_sha sha_load 0
Xload_sha sha_load sha_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsense_mdac ib_mdac mdac_load 0
Xload_mdac mdac_load mdac_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gear integration, because the trapezoidal rule rings on the sense currents by about 2%
* and the 1% band then never closes.
.option method=gear

.control
save vdd#branch vsense_sha#branch vsense_mdac#branch

* A core that never starts reports the whole 40 us run after its ramp.
* Vectors live in their own plot, so each run sets run_us again.
let run_us = 40

* fast ramp
tran 10n 41u 0 10n
let ramp_us = 1
let early = mean(time le 50n) * length(time) - 1
let supply_50ns_fast_ua = -i(vdd)[early]*1e6

let isha = i(vsense_sha)
let imdac = i(vsense_mdac)
let last = length(time) - 1
let sha_final = isha[last]
let mdac_final = imdac[last]

let outside = (abs(isha - sha_final) gt 0.01*abs(sha_final)) + (abs(imdac - mdac_final) gt 0.01*abs(mdac_final))
let late = vecmax((outside gt 0) * time) * 1e6 - ramp_us
let settle_fast_us = late
if late < 0
  let settle_fast_us = 0
end
if sha_final < 1u | mdac_final < 1u
  let settle_fast_us = run_us
end
set settle_fast = $&settle_fast_us
set supply_fast = $&supply_50ns_fast_ua

* slow ramp
alterparam ramp=100u
reset
tran 50n 140u 0 50n
let ramp_us = 100
let run_us = 40
let settle_fast_us = $settle_fast
let supply_50ns_fast_ua = $supply_fast
let early = mean(time le 50n) * length(time) - 1
let supply_50ns_slow_ua = -i(vdd)[early]*1e6

let isha = i(vsense_sha)
let imdac = i(vsense_mdac)
let last = length(time) - 1
let sha_final = isha[last]
let mdac_final = imdac[last]

let outside = (abs(isha - sha_final) gt 0.01*abs(sha_final)) + (abs(imdac - mdac_final) gt 0.01*abs(mdac_final))
let late = vecmax((outside gt 0) * time) * 1e6 - ramp_us
let settle_slow_us = late
if late < 0
  let settle_slow_us = 0
end
if sha_final < 1u | mdac_final < 1u
  let settle_slow_us = run_us
end

* worst ramp and final values
let settle_us = settle_fast_us
if settle_slow_us > settle_fast_us
  let settle_us = settle_slow_us
end
let ib_sha_ua = sha_final*1e6
let ib_mdac_ua = mdac_final*1e6
let supply_ua = -i(vdd)[last]*1e6

echo "settle_us = $&settle_us"
echo "settle_fast_us = $&settle_fast_us"
echo "settle_slow_us = $&settle_slow_us"
echo "ib_sha_ua = $&ib_sha_ua"
echo "ib_mdac_ua = $&ib_mdac_ua"
echo "supply_ua = $&supply_ua"
echo "supply_50ns_fast_ua = $&supply_50ns_fast_ua"
echo "supply_50ns_slow_ua = $&supply_50ns_slow_ua"
.endc

.end
