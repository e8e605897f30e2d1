* Comparator threshold ladder

.subckt refladder vrefp vrefn thp thn

* eight equal segments, 300 squares each
* About 845 kohm in all at tt (0.59 uA from 0.5 V in the comparator bench), so the ladder draws
* well under 1 uA even at res low and -40 C (0.69 uA at ff_cold).
XR8 vrefp tap7 vrefn sky130_fd_pr__res_high_po_0p35 l=105
XR7 tap7 tap6 vrefn sky130_fd_pr__res_high_po_0p35 l=105
XR6 tap6 thp vrefn sky130_fd_pr__res_high_po_0p35 l=105
XR5 thp tap4 vrefn sky130_fd_pr__res_high_po_0p35 l=105
XR4 tap4 thn vrefn sky130_fd_pr__res_high_po_0p35 l=105
XR3 thn tap2 vrefn sky130_fd_pr__res_high_po_0p35 l=105
XR2 tap2 tap1 vrefn sky130_fd_pr__res_high_po_0p35 l=105
XR1 tap1 vrefn vrefn sky130_fd_pr__res_high_po_0p35 l=105

* tap decoupling
* The cell has no ground port, so both caps return to vrefn, the quietest node it has.
* 1 pF each against comparator kickback.
XC1 thp vrefn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC2 thn vrefn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends refladder
