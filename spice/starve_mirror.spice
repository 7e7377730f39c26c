.subckt starve_mirror iref trim0 trim1 trim2 vbn_start vbn_stop vbp_reset vdd vss

* NMOS INPUT AND COPIES
* Unit nfet W=2 L=2 carries 5 uA. The long channel keeps the copies within about 2 %
* although their drains sit up to 0.4 V above the input diode, so no NMOS cascode is needed.
xmnin1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnin2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnmaster pgate iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnreset1 vbp_reset iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnreset2 vbp_reset iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half unit, about 2.5 uA for the cascode bias
xmncascode pcascode iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE BIAS
* leaves about 0.3 V across the unit legs, enough to keep them saturated at ss_n20C_1v71
xmpcascode pcascode pcascode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS MASTER
* Unit pfet W=2 L=2 with a W=2 L=0.5 cascode carries 5 uA / 11, about 0.47 uA at typical
* with the NMOS copy error, and is the trim LSB. Every ratio below is a count of these units.
* At ff_105C_1v89 the lvt threshold falls to about 0.17 V and xmcmaster leaves saturation,
* which the master tolerates because it only sets pgate.
xmpmaster master pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=11 mult=11
xmcmaster pgate pcascode master vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=11 mult=11

* START LINE
* 67 units, about 31 uA at code 0
xmpstart start pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=67 mult=67
xmcstart vbn_start pcascode start vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=67 mult=67
* one eighth of the stages' W=4 L=0.5 starving device
xmnstart vbn_start vbn_start vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TRIM LEGS
* 2, 4 and 8 units switched into the start diode, about 3 % of the start current each step
xmptrim0 trim_source0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmctrim0 trim_drain0 pcascode trim_source0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xmstrim0 vbn_start trim_bar0 trim_drain0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmptrim1 trim_source1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xmctrim1 trim_drain1 pcascode trim_source1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xmstrim1 vbn_start trim_bar1 trim_drain1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmptrim2 trim_source2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xmctrim2 trim_drain2 pcascode trim_source2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xmstrim2 vbn_start trim_bar2 trim_drain2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRIM INVERTERS
xmitrim0p trim_bar0 trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmitrim0n trim_bar0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmitrim1p trim_bar1 trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmitrim1n trim_bar1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmitrim2p trim_bar2 trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmitrim2n trim_bar2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* STOP LINE
* 124 units, about 58 uA
xmpstop stop pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=124 mult=124
xmcstop vbn_stop pcascode stop vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=124 mult=124
xmnstop vbn_stop vbn_stop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RESET
* 10 uA from the two reset copies, about 20 uA a stage while the lines precharge
xmpreset vbp_reset vbp_reset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DECOUPLING
* The vbn and vbp_reset lines are decoupled in the array, beside their rails (line_decoupling).
xcpgate vdd pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends starve_mirror
