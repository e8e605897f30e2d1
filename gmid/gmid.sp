* gm/ID characterisation of nfet_01v8 and pfet_01v8
.lib "CORNERLIB" CORNER
.param length=LENGTH width=5
.temp 27

* nfet with its source grounded, pfet with its source at the supply
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length} ad={width*0.29} as={width*0.29} pd={2*width+0.58} ps={2*width+0.58}
vdn dn 0 0.9
vgn gn 0 0
xp dp gp vs vs sky130_fd_pr__pfet_01v8 w={width} l={length} ad={width*0.29} as={width*0.29} pd={2*width+0.58} ps={2*width+0.58}
vs vs 0 1.8
vdp dp 0 0.9
bgp gp 0 v=1.8-v(gn)

.control
set wr_singlescale
set wr_vecnames
dc vgn 0.1 1.8 0.01
let idn = -i(vdn)
let idp = i(vdp)
wrdata OUTPUT idn idp
.endc
.end
