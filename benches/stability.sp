Beta multiplier loop gain

.include spice/gm_bias.spice

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1

* LOOP BROKEN AT THE MIRROR GATE
* xmn1_load keeps the gate load of the mirror device on the broken node
xloop iref ngate drive vdd 0 beta_multiplier
xmn1_load vdd ngate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
lbreak ngate drive 1e9
cinject inject drive 1
vinject inject 0 dc 0 ac 1

* INPUT DIODE OF STARVE_MIRROR
xload1 iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.nodeset v(xloop.pgate)={vdd-0.7} v(ngate)=0.75 v(drive)=0.75 v(xloop.kick)=0

.control
save drive ngate
ac dec 20 1 10g
let gain_db = vdb(ngate) - vdb(drive)
let loop_gain_peak_db = vecmax(gain_db)
let loop_gain_dc_db = gain_db[0]
echo "loop_gain_peak_db = $&loop_gain_peak_db"
echo "loop_gain_dc_db = $&loop_gain_dc_db"
.endc

.end
