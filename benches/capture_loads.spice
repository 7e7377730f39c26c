* FLIP-FLOP INPUT LOAD
* the D pin of sky130_fd_sc_hd__dfxtp_1 is about 1.7 fF, mostly the gates of one inverter
.subckt flop_input d vdd vss
xmn x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp x d vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
cw d vss 1f   $ route to the control logic, estimated
.ends flop_input

* CAPTURE REGISTER LOADS ON Q1..Q63
.subckt capture_loads q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22
+ q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46
+ q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 vdd vss
xload1 q1 vdd vss flop_input
xload2 q2 vdd vss flop_input
xload3 q3 vdd vss flop_input
xload4 q4 vdd vss flop_input
xload5 q5 vdd vss flop_input
xload6 q6 vdd vss flop_input
xload7 q7 vdd vss flop_input
xload8 q8 vdd vss flop_input
xload9 q9 vdd vss flop_input
xload10 q10 vdd vss flop_input
xload11 q11 vdd vss flop_input
xload12 q12 vdd vss flop_input
xload13 q13 vdd vss flop_input
xload14 q14 vdd vss flop_input
xload15 q15 vdd vss flop_input
xload16 q16 vdd vss flop_input
xload17 q17 vdd vss flop_input
xload18 q18 vdd vss flop_input
xload19 q19 vdd vss flop_input
xload20 q20 vdd vss flop_input
xload21 q21 vdd vss flop_input
xload22 q22 vdd vss flop_input
xload23 q23 vdd vss flop_input
xload24 q24 vdd vss flop_input
xload25 q25 vdd vss flop_input
xload26 q26 vdd vss flop_input
xload27 q27 vdd vss flop_input
xload28 q28 vdd vss flop_input
xload29 q29 vdd vss flop_input
xload30 q30 vdd vss flop_input
xload31 q31 vdd vss flop_input
xload32 q32 vdd vss flop_input
xload33 q33 vdd vss flop_input
xload34 q34 vdd vss flop_input
xload35 q35 vdd vss flop_input
xload36 q36 vdd vss flop_input
xload37 q37 vdd vss flop_input
xload38 q38 vdd vss flop_input
xload39 q39 vdd vss flop_input
xload40 q40 vdd vss flop_input
xload41 q41 vdd vss flop_input
xload42 q42 vdd vss flop_input
xload43 q43 vdd vss flop_input
xload44 q44 vdd vss flop_input
xload45 q45 vdd vss flop_input
xload46 q46 vdd vss flop_input
xload47 q47 vdd vss flop_input
xload48 q48 vdd vss flop_input
xload49 q49 vdd vss flop_input
xload50 q50 vdd vss flop_input
xload51 q51 vdd vss flop_input
xload52 q52 vdd vss flop_input
xload53 q53 vdd vss flop_input
xload54 q54 vdd vss flop_input
xload55 q55 vdd vss flop_input
xload56 q56 vdd vss flop_input
xload57 q57 vdd vss flop_input
xload58 q58 vdd vss flop_input
xload59 q59 vdd vss flop_input
xload60 q60 vdd vss flop_input
xload61 q61 vdd vss flop_input
xload62 q62 vdd vss flop_input
xload63 q63 vdd vss flop_input
.ends capture_loads
