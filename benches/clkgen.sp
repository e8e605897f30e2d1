* clkgen: phase timing and supply current

.param period={1/fclk}

* supply and clock
vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 100n {tedge} {tedge} {period/2-tedge} {period})
rclk clk_source clk {rs_clk}

xdut clk p1 p1b p1e p1eb p2 p2b p2e p2eb pc vdd 0 clkgen

* switch gate loads
cp1 p1 0 400f
cp1b p1b 0 400f
cp2 p2 0 400f
cp2b p2b 0 400f
cp1e p1e 0 150f
cp1eb p1eb 0 150f
cp2e p2e 0 150f
cp2eb p2eb 0 150f
cpc pc 0 60f

.control
set num_threads=1
save vdd p1 p1b p1e p1eb p2 p2b p2e p2eb pc i(vsupply)
tran 0.1n 2.9u
let half = 0.5 * v(vdd)[0]

* idle current before the first clock edge
meas tran start_current find i(vsupply) at=50n
let start_ua = -1e6 * start_current
echo "start_ua = $&start_ua"

* Edges of the second period: the CLK edges fall at 100 ns + T and 100 ns + 1.5 T.
meas tran p1_rise when v(p1)=$&half rise=2
meas tran p1_fall when v(p1)=$&half fall=2
meas tran p1e_rise when v(p1e)=$&half rise=2
meas tran p1e_fall when v(p1e)=$&half fall=2
meas tran p2_rise when v(p2)=$&half rise=2
meas tran p2_fall when v(p2)=$&half fall=2
meas tran p2e_rise when v(p2e)=$&half rise=2
meas tran p2e_fall when v(p2e)=$&half fall=2
meas tran pc_rise when v(pc)=$&half rise=2
meas tran pc_fall when v(pc)=$&half fall=2
meas tran p1b_rise when v(p1b)=$&half rise=2
meas tran p1b_fall when v(p1b)=$&half fall=2
meas tran p2b_rise when v(p2b)=$&half rise=2
meas tran p2b_fall when v(p2b)=$&half fall=2
meas tran p1eb_rise when v(p1eb)=$&half rise=2
meas tran p1eb_fall when v(p1eb)=$&half fall=2
meas tran p2eb_rise when v(p2eb)=$&half rise=2
meas tran p2eb_fall when v(p2eb)=$&half fall=2

* gaps and leads
let gap_p1p2_ns = 1e9 * (p2_rise - p1_fall)
let gap_p2p1_ns = 1e9 * (p1_rise - p2_fall)
let gap_min_ns = min(gap_p1p2_ns, gap_p2p1_ns)
let gap_max_ns = max(gap_p1p2_ns, gap_p2p1_ns)
let p1e_lead_ns = 1e9 * (p1_fall - p1e_fall)
let p2e_lead_ns = 1e9 * (p2_fall - p2e_fall)
let pc_margin_ns = 1e9 * (p2_fall - pc_rise)
echo "gap_p1p2_ns = $&gap_p1p2_ns"
echo "gap_p2p1_ns = $&gap_p2p1_ns"
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "p1e_lead_ns = $&p1e_lead_ns"
echo "p2e_lead_ns = $&p2e_lead_ns"
echo "pc_margin_ns = $&pc_margin_ns"
* pc must rise only once p2e has let the MDAC's summing nodes go
let pc_after_p2e_ns = 1e9 * (pc_rise - p2e_fall)
echo "pc_after_p2e_ns = $&pc_after_p2e_ns"

* rising edges of the early phases and pc against their phases
* A positive figure means the early phase rises after its phase.
let p1e_rise_lag_ns = 1e9 * (p1e_rise - p1_rise)
let p2e_rise_lag_ns = 1e9 * (p2e_rise - p2_rise)
let pc_fall_lag_ns = 1e9 * (pc_fall - p2_rise)
echo "p1e_rise_lag_ns = $&p1e_rise_lag_ns"
echo "p2e_rise_lag_ns = $&p2e_rise_lag_ns"
echo "pc_fall_lag_ns = $&pc_fall_lag_ns"

* complement skew, worst of eight edges
let skew = abs(p1b_fall - p1_rise)
let skew = max(skew, abs(p1b_rise - p1_fall))
let skew = max(skew, abs(p2b_fall - p2_rise))
let skew = max(skew, abs(p2b_rise - p2_fall))
let skew = max(skew, abs(p1eb_fall - p1e_rise))
let skew = max(skew, abs(p1eb_rise - p1e_fall))
let skew = max(skew, abs(p2eb_fall - p2e_rise))
let skew = max(skew, abs(p2eb_rise - p2e_fall))
let skew_max_ns = 1e9 * skew
echo "skew_max_ns = $&skew_max_ns"

* average supply current over two periods
meas tran charge integ i(vsupply) from=1009.1n to=2827.3n
let supply_ua = -1e6 * charge / 1818.2n
echo "supply_ua = $&supply_ua"
.endc

.end
