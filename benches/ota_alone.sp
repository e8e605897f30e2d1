* ota_alone: open-loop DC gain of the drawn ota_fc alone in the MDAC amplification configuration
.param vod=0
.param rshort=1e15

* the OTA alone: its reference current from the bench, at the 5 uA design value
vbias_supply bias_supply 0 {vdd}
ibias_source bias_supply ib_out 5u
vbias_sense ib_out ibias 0

.include benches/ota_fixture.inc
.end
