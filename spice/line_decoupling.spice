.subckt line_decoupling vbn_start vbn_stop vbp_reset vdd vss

* VBN LINES TO VSS
* Each stage takes charge from its line as its starving device turns on, and the 63 stages of a line
* do so within one conversion. The start line gets about 32 pF and the stop line about 19 pF, because
* the start stage keeps about twice the starved delay of the stop stage. The two lines then slow
* alike along a conversion.
xcstart vss vbn_start vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=40
xcstop vss vbn_stop vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24

* START LINE TO VDD
* At a fixed vbn the stop stage slows more than the start stage when vdd drops. A fast droop must
* therefore lower vbn_start alone, by about 4 % of the droop. MiM capacitors hold that share at every
* corner, where a MOS capacitor to vdd sits near its threshold and loses most of it at ss_n20C_1v71.
* At DC the diodes hold vbn, and the mirror's supply resistor holds the same share on vbn_start.
xcstartvdd1 vdd vbn_start sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3 ; largest square under the bias line, about 0.22 pF
xcstartvdd2 vdd vbn_start sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3
xcstartvdd3 vdd vbn_start sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3
xcstartvdd4 vdd vbn_start sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3
xcstartvdd5 vdd vbn_start sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3

* PRECHARGE BIAS
xcreset vdd vbp_reset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6

.ends line_decoupling
