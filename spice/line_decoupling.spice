.subckt line_decoupling vbn_start vbn_stop vbp_reset vdd vss

* VBN LINES TO VSS
* About 20 pF on each line. Each stage takes about 4 fC from its line as its starving device turns on,
* and the 63 stages of a line do so within one conversion.
xcstart vss vbn_start vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20
xcstop vss vbn_stop vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20

* VBN LINES TO VDD
* About a sixth of each line's capacitance goes to vdd. A fast droop then lowers vbn by about 15 mV
* and the starving currents by about 4 %, which lengthens the start line more than the stop line and
* cancels the LSB's loss to the smaller swing. The diodes hold vbn at DC.
xcstartvdd vdd vbn_start vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
xcstopvdd vdd vbn_stop vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4

* PRECHARGE BIAS
xcreset vdd vbp_reset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6

.ends line_decoupling
