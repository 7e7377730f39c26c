.subckt delay_stage in out vbn vbp vdd vss

* STARVED INVERTER
* The starving PMOS sits at vdd so that its source node never shares charge with x on the measured edge.
xmpstarve a vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; fast reset
xmpswitch x in a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small drain on x
* starving NMOS sits on x so that node b never shares charge with x
xmnstarve x vbn b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnswitch b in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; empties b quickly

* FULL-SWING HELPERS
xmnhelp x out b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmphelp a out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESTORING INVERTER
xmprestore out x vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; skewed high, drives the tap
xmnrestore out x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; above minimum area for matching

* ESTIMATED WIRE LOAD
cx x vss 0.5f
ca a vdd 0.2f
cb b vss 0.2f

.ends delay_stage
