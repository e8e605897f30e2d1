* sha: the SHA network around its own OTA, with the common-mode loop closed
.subckt sha vinp vinn resp resn outp outn vcm p1 p1b p1e p1eb p2 p2b samp rst ibias vdd vss
XNET vinp vinn resp resn outp outn sump sumn vcm p1 p1b p1e p1eb p2 p2b samp rst vdd vss sha_sc
* outp falls as sump rises, so each output feeds back to the summing node of its own side
XOTA sump sumn outp outn cm cm p1 p2 p1b p2b rst vcm ibias vdd vss ota_fc
.ends sha
