* refsel: decode of every input state in both phases

* supply
vsupply vdd 0 {vdd}

* Binary count over p1, rst, hip, hin, lop and lon, one state every 10 ns.
vp1_source p1_bench 0 pulse(0 {vdd} 10n {tedge} {tedge} {10n-tedge} 20n)
vp1b_source p1b_bench 0 pulse({vdd} 0 10n {tedge} {tedge} {10n-tedge} 20n)
vrst_source rst_bench 0 pulse(0 {vdd} 20n {tedge} {tedge} {20n-tedge} 40n)
vhip_source hip_bench 0 pulse(0 {vdd} 40n {tedge} {tedge} {40n-tedge} 80n)
vhin_source hin_bench 0 pulse(0 {vdd} 80n {tedge} {tedge} {80n-tedge} 160n)
vlop_source lop_bench 0 pulse(0 {vdd} 160n {tedge} {tedge} {160n-tedge} 320n)
vlon_source lon_bench 0 pulse(0 {vdd} 320n {tedge} {tedge} {320n-tedge} 640n)
rp1 p1_bench p1 {rs_clk}
rp1b p1b_bench p1b {rs_clk}
rrst rst_bench rst {rs_clk}
rhip hip_bench hip {rs_clk}
rhin hin_bench hin {rs_clk}
rlop lop_bench lop {rs_clk}
rlon lon_bench lon {rs_clk}

xdut hip hin lop lon p1 p1b rst selp selpb seln selnb selz selzb vdd 0 refsel

* transmission-gate gates and wire
cselp selp 0 60f
cselpb selpb 0 60f
cseln seln 0 60f
cselnb selnb 0 60f
cselz selz 0 60f
cselzb selzb 0 60f

.control
set num_threads=1
save vdd selp selpb seln selnb selz selzb i(vsupply)
tran 0.1n 640n
let half = 0.5 * v(vdd)[0]

* leakage in the first state, all inputs low
meas tran start_current find i(vsupply) at=5n
let start_ua = -1e6 * start_current
echo "start_ua = $&start_ua"

* Each state is read 9 ns after it starts. Every wrong output counts once.
let errors = 0
let k = 0
while k < 64
  let t = 10n * k + 9n
  let rest = k
  let p1 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let rst = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let hip = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let hin = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let lop = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let lon = rest - 2 * floor(rest / 2)
  let up = hip * (1 - hin)
  let down = lon * (1 - lop)
  let want_p = p1 * (1 - rst) * up * (1 - down)
  let want_n = p1 * (1 - rst) * down * (1 - up)
  let want_z = p1 * (1 - want_p) * (1 - want_n)
  meas tran got_p find v(selp) at=$&t
  meas tran got_pb find v(selpb) at=$&t
  meas tran got_n find v(seln) at=$&t
  meas tran got_nb find v(selnb) at=$&t
  meas tran got_z find v(selz) at=$&t
  meas tran got_zb find v(selzb) at=$&t
  let wrong = abs((got_p gt half) - want_p) + abs((got_pb gt half) - (1 - want_p))
  let wrong = wrong + abs((got_n gt half) - want_n) + abs((got_nb gt half) - (1 - want_n))
  let wrong = wrong + abs((got_z gt half) - want_z) + abs((got_zb gt half) - (1 - want_z))
  let errors = errors + wrong
  let k = k + 1
end
echo "errors = $&errors"

* count of states read, so that a short loop cannot pass
echo "states = $&k"
.endc

.end
