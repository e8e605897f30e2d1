* model_comparators: the threshold ladder and both comparators, each on an input of its own
* The deck that includes it alters vshift_hp/hn and vshift_lp/ln to move each input about vcm.

vsupply vdd 0 {vdd}
vrefp_source vrefp_bench 0 {vrefp}
vrefn_source vrefn_bench 0 {vrefn}
rrefp vrefp_bench vrefp {rs_ref}
rrefn vrefn_bench vrefn {rs_ref}
xladder vrefp vrefn thp thn refladder

* Each comparator gets its own input, so that both bisections run in the same transients.
vcm_source cm_bench 0 {vcm}
vshift_hp inp_high_shifted cm_bench dc 0
vshift_hn inn_high_shifted cm_bench dc 0
vshift_lp inp_low_shifted cm_bench dc 0
vshift_ln inn_low_shifted cm_bench dc 0
rinp_high inp_high_shifted inp_high {rs_in}
rinn_high inn_high_shifted inn_high {rs_in}
rinp_low inp_low_shifted inp_low {rs_in}
rinn_low inn_low_shifted inn_low {rs_in}
chold_hp inp_high 0 1p
chold_hn inn_high 0 1p
chold_lp inp_low 0 1p
chold_ln inn_low 0 1p

* comparator clock, one decision at 5 ns from rest
vpc_source pc_bench 0 pulse(0 {vdd} 5n {tedge} {tedge} {100n-tedge} 200n)
rpc pc_bench pc {rs_clk}

xhi inp_high inn_high thp thn pc hip hin vdd 0 comparator
xlo inp_low inn_low thn thp pc lop lon vdd 0 comparator

* next stage: refsel and the logic bridge inputs
xsel hip hin lop lon 0 vdd 0 selp selpb seln selnb selz selzb vdd 0 refsel
cbridge_hp hip 0 20f
cbridge_hn hin 0 20f
cbridge_lp lop 0 20f
cbridge_ln lon 0 20f
cselp selp 0 60f
cselpb selpb 0 60f
cseln seln 0 60f
cselnb selnb 0 60f
cselz selz 0 60f
cselzb selzb 0 60f
