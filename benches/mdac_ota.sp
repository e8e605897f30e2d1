* mdac_ota: open-loop DC gain of ota_fc in the MDAC amplification configuration
.param vod=0
.param rshort=1e15

* bias from the converter's own generator, whose other output feeds a copy of the OTA's
* reference diode
XBIAS vdd vss ib_spare ib_out bias_beta
vbias_sense ib_out ibias 0
XMSPARE ib_spare ib_spare vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.include benches/ota_fixture.inc
.end
