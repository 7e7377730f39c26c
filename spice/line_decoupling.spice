.subckt line_decoupling vbn_start vbn_stop vbp_reset vdd vss

* VBN LINES TO VSS
* Each stage takes charge from its line as its starving device turns on, and the 63 stages of a line
* do so within one conversion. The start line gets about 34 pF and the stop line about 18 pF, because
* the start stage keeps about twice the starved delay of the stop stage. The two lines then slow
* alike along a conversion.
xcstart vss vbn_start vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=40
xcstop vss vbn_stop vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=22

* VBN LINES TO VDD
* A tenth of the start line's capacitance and a fifth of the stop line's go to vdd, so a fast 90 mV
* droop lowers vbn_start by about 8 mV and vbn_stop by about 20 mV. This split centres the droop
* shifts: a droop before the start edge raises the code and one between the edges lowers it.
* The diodes hold vbn at DC.
xcstartvdd vdd vbn_start vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
xcstopvdd vdd vbn_stop vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6

* PRECHARGE BIAS
xcreset vdd vbp_reset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6

.ends line_decoupling
