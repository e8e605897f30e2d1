* sha_loop: loop gain of the SHA amplifier in every phase, with the MDAC live beside it

.include benches/loop_fixture.inc

* SHA, network and amplifier apart
xnet vinp vinn resp resn xp xn sump sumn vcm p1 p1b p1e p1eb p2 p2b samp rst vdd vss sha_sc
xamp sump sumn amp_p amp_n amp_cmo amp_cmi p1 p2 p1b p2b rst vcm sha_bias vdd vss ota_fc

* Differential cut
vcut_p xp amp_p dc 0 ac 0
vcut_n xn amp_n dc 0 ac 0 180
icut_p 0 xp dc 0 ac 0
icut_n 0 xn dc 0 ac 0 180

* Common-mode cut
vcut_cm amp_cmi amp_cmo dc 0 ac 0
icut_cm 0 amp_cmi dc 0 ac 0

* MDAC in its own phase, loops closed
xmdac xp xn resp resn resp resn mdac_cm mdac_cm vrefp vrefn vcm selp selpb seln selnb selz selzb
+ p1 p1b p2 p2b p2e p2eb pc mdac_bias rst vdd vss mdac_core

* The switched-capacitor CMFB has no DC path, so an ideal loop holds each output common
* mode at vcm in the operating point alone.
bsha_cm sha_cm_fix 0 v = {vdd/2}*(1 + tanh(2e3*((v(amp_p) + v(amp_n))/2 - v(vcm))))
lsha_cm sha_cm_fix amp_cmo 1e12
bmdac_cm mdac_cm_fix 0 v = {vdd/2}*(1 + tanh(2e3*((v(resp) + v(resn))/2 - v(vcm))))
lmdac_cm mdac_cm_fix mdac_cm 1e12

.control
set num_threads=1
set worst = 180
set worst_cm = 180
set out_p = amp_p out_n = amp_n out_cm = amp_cmo back_p = xp back_n = xn back_cm = amp_cmi

foreach index 1 2 3 4
  if $index = 1
    set case = hold
    alterparam phase1 = 0
    alterparam phase2 = 1
    alterparam clock_comp = 0
    alterparam sample_input = 0
    alterparam select_plus = 0
    alterparam select_zero = 0
    alterparam residue = 0
  end
  if $index = 2
    set case = residue_d0
    alterparam phase1 = 1
    alterparam phase2 = 0
    alterparam clock_comp = 1
    alterparam select_zero = 1
  end
  * x = VREF with D = +1 puts the residue at +VREF, the largest that the SHA samples
  if $index = 3
    set case = residue_d1
    alterparam select_plus = 1
    alterparam select_zero = 0
    alterparam residue = 0.5
  end
  if $index = 4
    set case = input
    alterparam sample_input = 1
    alterparam select_plus = 0
    alterparam select_zero = 1
    alterparam residue = 0
  end
.include benches/loop_gain.ctl
end

* DC gain in place, in the input case
.include benches/dc_gain.ctl

echo "pm_deg = $worst"
echo "cm_pm_deg = $worst_cm"
.endc

.end
