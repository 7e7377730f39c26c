.subckt selkie_vernier start stop arm trim0 trim1 trim2 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13
+ q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37
+ q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61
+ q62 q63 done vdd vss

* EDGE CONDITIONERS
* identical copies with identical loads, so their delays cancel in the interval
xstart_cond start arm start_line vdd vss edge_conditioner
xstop_cond stop arm stop_line vdd vss edge_conditioner

* BIAS
xbias iref vdd vss gm_bias
xmirror iref trim0 trim1 trim2 vbn_start vbn_stop vbp_reset vdd vss starve_mirror

* DELAY LINES AND ARBITERS
xarray start_line stop_line vbn_start vbn_stop vbp_reset q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13
+ q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37
+ q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61
+ q62 q63 done vdd vss vernier_array

* ESTIMATED WIRE LOADS
* about 0.1 fF/um of metal until the macro is drawn
cw_start_line start_line vss 3f   $ 30 um to the first column
cw_stop_line stop_line vss 3f
cw_iref iref vss 5f               $ 50 um from bias to mirror
cw_vbn_start vbn_start vss 10f    $ 100 um to the array's bias rail
cw_vbn_stop vbn_stop vss 10f
cw_vbp_reset vbp_reset vss 10f
.ends selkie_vernier
