.subckt delay_stage in out rst vbn vbp vdd vss

* PRECHARGE
* rst is the line's own input, buffered, so every stage of a line is reset at once in one gate delay.
* A reset that ripples stage by stage through the high-skewed restoring inverters took 430 ps a stage.
xmpstarve a vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 126 stages reset together draw a bounded current
xmpswitch x rst a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small drain on x

* STARVED PULL-DOWN
* starving NMOS sits on x so that node b never shares charge with x
* L=0.25 halves the channel charge that each set edge draws from vbn and that the precharge refills.
xmnstarve x vbn b vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnswitch b in c vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; its gate loads the previous tap
* on through the whole conversion; cuts the pull-down while the line is reset and in is still high
xmnenable c rst vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; its gate is most of the reset net

* FULL-SWING HELPERS
xmnhelp x out b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmphelp a out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESTORING INVERTER
xmprestore out x vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; skewed high, drives the tap
xmnrestore out x vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; above minimum for matching, small to keep x light

.ends delay_stage
