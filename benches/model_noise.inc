* model_noise: SHA and MDAC with both loops closed, in the static phases of loop_fixture.inc
xnet vinp vinn resp resn xp xn sump sumn vcm p1 p1b p1e p1eb p2 p2b samp rst vdd vss sha_sc
xamp sump sumn xp xn amp_cm amp_cm p1 p2 p1b p2b rst vcm sha_bias vdd vss ota_fc
xmdac xp xn resp resn resp resn mdac_cm mdac_cm vrefp vrefn vcm selp selpb seln selnb selz selzb
+ p1 p1b p2 p2b p2e p2eb pc mdac_bias rst vdd vss mdac_core

* The switched-capacitor CMFB has no DC path, so an ideal loop holds each output common
* mode at vcm in the operating point alone.
bsha_cm sha_cm_fix 0 v = {vdd/2}*(1 + tanh(2e3*((v(xp) + v(xn))/2 - v(vcm))))
lsha_cm sha_cm_fix amp_cm 1e12
bmdac_cm mdac_cm_fix 0 v = {vdd/2}*(1 + tanh(2e3*((v(resp) + v(resn))/2 - v(vcm))))
lmdac_cm mdac_cm_fix mdac_cm 1e12

* charge that each sampling edge freezes, as the differential voltage across the capacitors
* (SHA: 1 pF from bottom plate to summing node; MDAC: Cs and Cf in parallel, equal units)
bsha_charge sha_charge 0 v = v(xnet.bpp) - v(sump) - v(xnet.bpn) + v(sumn)
bmdac_charge mdac_charge 0 v = (v(xmdac.csp) + v(xmdac.cfp))/2 - v(xmdac.smp)
+ - (v(xmdac.csn) + v(xmdac.cfn))/2 + v(xmdac.smn)

* .noise needs an input with an AC value; it is tied to nothing else, so it adds no noise
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k
