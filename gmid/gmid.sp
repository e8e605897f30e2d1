* gm/ID characterisation of nfet_01v8 and pfet_01v8
.lib "CORNERLIB" CORNER
.temp TEMPERATURE
.param width=5 l1=LENGTH1 l2=LENGTH2 l3=LENGTH3 l4=LENGTH4
.param diffusion={width*0.29} perimeter={2*width+0.58}

* nfets with their sources grounded, one a length, each gate through its own current probe
xn1 dn1 gn1 0 0 sky130_fd_pr__nfet_01v8 w={width} l={l1} ad={diffusion} as={diffusion} pd={perimeter} ps={perimeter}
xn2 dn2 gn2 0 0 sky130_fd_pr__nfet_01v8 w={width} l={l2} ad={diffusion} as={diffusion} pd={perimeter} ps={perimeter}
xn3 dn3 gn3 0 0 sky130_fd_pr__nfet_01v8 w={width} l={l3} ad={diffusion} as={diffusion} pd={perimeter} ps={perimeter}
xn4 dn4 gn4 0 0 sky130_fd_pr__nfet_01v8 w={width} l={l4} ad={diffusion} as={diffusion} pd={perimeter} ps={perimeter}
vgn1 gn gn1 0
vgn2 gn gn2 0
vgn3 gn gn3 0
vgn4 gn gn4 0
vgn gn 0 dc 0 ac 1

* pfets with their sources at the supply, gates at 1.8 V less the sweep so |VGS| equals it
xp1 dp1 gp1 vs vs sky130_fd_pr__pfet_01v8 w={width} l={l1} ad={diffusion} as={diffusion} pd={perimeter} ps={perimeter}
xp2 dp2 gp2 vs vs sky130_fd_pr__pfet_01v8 w={width} l={l2} ad={diffusion} as={diffusion} pd={perimeter} ps={perimeter}
xp3 dp3 gp3 vs vs sky130_fd_pr__pfet_01v8 w={width} l={l3} ad={diffusion} as={diffusion} pd={perimeter} ps={perimeter}
xp4 dp4 gp4 vs vs sky130_fd_pr__pfet_01v8 w={width} l={l4} ad={diffusion} as={diffusion} pd={perimeter} ps={perimeter}
vgp1 gp gp1 0
vgp2 gp gp2 0
vgp3 gp gp3 0
vgp4 gp gp4 0
vs vs 0 1.8
bgp gp 0 v=1.8-v(gn)

* every drain at 0.9 V through its own probe, above one AC source for the gds points
vdn1 dn1 da 0.9
vdn2 dn2 da 0.9
vdn3 dn3 da 0.9
vdn4 dn4 da 0.9
vdp1 dp1 da 0.9
vdp2 dp2 da 0.9
vdp3 dp3 da 0.9
vdp4 dp4 da 0.9
vda da 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* drain currents over the sweep
dc vgn 0.1 1.8 0.01
let idn1 = i(vdn1)
let idn2 = i(vdn2)
let idn3 = i(vdn3)
let idn4 = i(vdn4)
let idp1 = i(vdp1)
let idp2 = i(vdp2)
let idp3 = i(vdp3)
let idp4 = i(vdp4)
wrdata OUTPUT idn1 idn2 idn3 idn4 idp1 idp2 idp3 idp4

* Two AC points at each bias, the gate driven and then the drains, give gm, Cgg and gds at the
* terminals. The devices' own gm and gds sit inside the diffusion resistance (4% more gm at
* L = 0.15 um and 1.2 V), and their own cgg leaves out the overlap and fringe capacitance
* (3.7 of 6.1 fF for the nfet at L = 0.15 um and 0.8 V).
unset wr_vecnames
set appendwrite
foreach gate GATES
  alter vgn dc = $gate
  alter vgn acmag = 1
  alter vda acmag = 0
  ac lin 1 1e6 1e6
  let gmn1 = abs(real(i(vdn1)))
  let gmn2 = abs(real(i(vdn2)))
  let gmn3 = abs(real(i(vdn3)))
  let gmn4 = abs(real(i(vdn4)))
  let gmp1 = abs(real(i(vdp1)))
  let gmp2 = abs(real(i(vdp2)))
  let gmp3 = abs(real(i(vdp3)))
  let gmp4 = abs(real(i(vdp4)))
  let cgn1 = abs(imag(i(vgn1))) / (2 * pi * 1e6)
  let cgn2 = abs(imag(i(vgn2))) / (2 * pi * 1e6)
  let cgn3 = abs(imag(i(vgn3))) / (2 * pi * 1e6)
  let cgn4 = abs(imag(i(vgn4))) / (2 * pi * 1e6)
  let cgp1 = abs(imag(i(vgp1))) / (2 * pi * 1e6)
  let cgp2 = abs(imag(i(vgp2))) / (2 * pi * 1e6)
  let cgp3 = abs(imag(i(vgp3))) / (2 * pi * 1e6)
  let cgp4 = abs(imag(i(vgp4))) / (2 * pi * 1e6)
  wrdata GATEPOINTS gmn1 gmn2 gmn3 gmn4 gmp1 gmp2 gmp3 gmp4 cgn1 cgn2 cgn3 cgn4 cgp1 cgp2 cgp3 cgp4
  destroy

  alter vgn acmag = 0
  alter vda acmag = 1
  ac lin 1 1e6 1e6
  let gdsn1 = abs(real(i(vdn1)))
  let gdsn2 = abs(real(i(vdn2)))
  let gdsn3 = abs(real(i(vdn3)))
  let gdsn4 = abs(real(i(vdn4)))
  let gdsp1 = abs(real(i(vdp1)))
  let gdsp2 = abs(real(i(vdp2)))
  let gdsp3 = abs(real(i(vdp3)))
  let gdsp4 = abs(real(i(vdp4)))
  wrdata DRAINPOINTS gdsn1 gdsn2 gdsn3 gdsn4 gdsp1 gdsp2 gdsp3 gdsp4
  destroy
end
.endc
.end
