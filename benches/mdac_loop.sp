* mdac_loop: loop gain of the MDAC amplifier in every phase, with the SHA live beside it

.include benches/loop_fixture.inc

* SHA in its own phase, loops closed
xnet vinp vinn resp resn xp xn sump sumn vcm p1 p1b p1e p1eb p2 p2b samp rst vdd vss sha_sc
xamp sump sumn xp xn sha_cm sha_cm p1 p2 p1b p2b rst vcm sha_bias vdd vss ota_fc

* MDAC, amplifier outputs and CMFB cut from the rest of the stage
xmdac xp xn mdac_p mdac_n resp resn mdac_cmo mdac_cmi vrefp vrefn vcm selp selpb seln selnb selz selzb
+ p1 p1b p2 p2b p2e p2eb pc mdac_bias rst vdd vss mdac_core

* Differential cut
vcut_p resp mdac_p dc 0 ac 0
vcut_n resn mdac_n dc 0 ac 0 180
icut_p 0 resp dc 0 ac 0
icut_n 0 resn dc 0 ac 0 180

* Common-mode cut
vcut_cm mdac_cmi mdac_cmo dc 0 ac 0
icut_cm 0 mdac_cmi dc 0 ac 0

* The switched-capacitor CMFB has no DC path, so an ideal loop holds each output common
* mode at vcm in the operating point alone.
bsha_cm sha_cm_fix 0 v = {vdd/2}*(1 + tanh(2e3*((v(xp) + v(xn))/2 - v(vcm))))
lsha_cm sha_cm_fix sha_cm 1e12
bmdac_cm mdac_cm_fix 0 v = {vdd/2}*(1 + tanh(2e3*((v(mdac_p) + v(mdac_n))/2 - v(vcm))))
lmdac_cm mdac_cm_fix mdac_cmo 1e12

.control
set num_threads=1
set worst = 180
set worst_cm = 180
set out_p = mdac_p out_n = mdac_n out_cm = mdac_cmo back_p = resp back_n = resn back_cm = mdac_cmi

foreach index 1 2 3
  if $index = 1
    set case = amplify_d0
    alterparam phase1 = 1
    alterparam phase2 = 0
    alterparam clock_comp = 1
    alterparam sample_input = 0
    alterparam select_plus = 0
    alterparam select_zero = 1
    alterparam residue = 0
  end
  * x = VREF with D = +1 puts the residue at +VREF, the widest output swing in amplification
  if $index = 2
    set case = amplify_d1
    alterparam select_plus = 1
    alterparam select_zero = 0
    alterparam residue = 0.5
  end
  if $index = 3
    set case = storage
    alterparam phase1 = 0
    alterparam phase2 = 1
    alterparam clock_comp = 0
    alterparam select_plus = 0
    alterparam residue = 0
  end
.include benches/loop_gain.ctl
end

* DC gain in place, in the storage case
.include benches/dc_gain.ctl

echo "pm_deg = $worst"
echo "cm_pm_deg = $worst_cm"
.endc

.end
