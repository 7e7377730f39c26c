.subckt edge_conditioner in arm out vdd vss

* Every stage is skewed toward the edge that makes out rise, which keeps the delay that a supply droop
* can modulate short. The falling edge then takes about 0.3 ns at typical and only starts the line reset.

* NAND WITH ARM
* in sits next to the output and arm below it, so the node between them is already at vss while armed.
xmn_in nand in middle vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; stacked pair
xmn_arm middle arm vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp_in nand in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; reset edge only
xmp_arm nand arm vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* INVERTERS
xmn_first first nand vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset edge only
xmp_first first nand vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_second second first vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_second second first vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; reset edge only
xmn_out out second vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset edge only
xmp_out out second vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 18 ps rise into the first stage

* ESTIMATED WIRE
cwire_nand nand vss 0.5f
cwire_first first vss 0.5f
cwire_second second vss 0.5f

.ends
