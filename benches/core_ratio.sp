MDAC gain-of-two ratio of the drawn core alone, from the charge into the summing nodes
* Three copies of the core, each frozen in one state by DC phase levels. The summing nodes and
* the outputs are held by separate sources and only the summing node's current is counted.
* XS: just after p2e falls, x driven (C_samp). XF: p1, output driven (C_fb). XD: p1 with D = +1,
* references driven (C_dac). Drive is differential, so cross-coupling between the halves counts.

.param fac=100k

VDD vdd 0 {vdd}
* the core alone: each amplifier's reference current from the bench, at its 5 uA design value
IBS vdd ibs 5u
IBF vdd ibf 5u
IBD vdd ibd 5u

.include benches/ratio_fixture.inc
.end
