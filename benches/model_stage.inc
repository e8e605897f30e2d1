* model_stage: SHA and MDAC through real phases, for the model's SHA gain, settling and offset decks
* The deck that includes it drives clk, rst and samp, sets period and alters xin, dh and dl.
.param xin=0
.param dh=0
.param dl=1

VDD vdd 0 {vdd}
XBIAS vdd 0 ib_sha ib_mdac bias_beta

* references and common mode through their source impedance
VREFP refp_s 0 {vrefp}
RREFP refp_s vrefp {rs_ref}
VREFN refn_s 0 {vrefn}
RREFN refn_s vrefn {rs_ref}
VCM cm_s 0 {vcm}
RCM cm_s vcm {rs_ref}

* input x about vcm through rs_in
VINP inp_s 0 {vcm + xin/2}
RINP inp_s vinp {rs_in}
VINN inn_s 0 {vcm - xin/2}
RINN inn_s vinn {rs_in}

* decisions held as the SR latches would hold them
VHIP hip 0 {dh*vdd}
VHIN hin 0 {(1-dh)*vdd}
VLOP lop 0 {dl*vdd}
VLON lon 0 {(1-dl)*vdd}

XCLK clk p1 p1b p1e p1eb p2 p2b p2e p2eb pc vdd 0 clkgen
XSEL hip hin lop lon p1 p1b rst selp selpb seln selnb selz selzb vdd 0 refsel
XSHA vinp vinn resp resn xp xn vcm p1 p1b p1e p1eb p2 p2b samp rst ib_sha vdd 0 sha
XMDAC xp xn resp resn resp resn cmm cmm vrefp vrefn vcm selp selpb seln selnb selz selzb
+ p1 p1b p2 p2b p2e p2eb pc ib_mdac rst vdd 0 mdac_core

* two comparators' clock inputs at the far end of the route
CPCC pc 0 30f

* KLU factors the matrix in about half of Sparse 1.3's time, at the same tolerances
.option klu
