Selkie-Vernier line bias and its replica starving currents

.include spice/vernier_array.spice
.include benches/typical_trim.spice

* BIAS CHAIN AT THE TYPICAL TRIM CODE
vsupply supply 0 {vdd}
xbias iref_out supply 0 gm_bias
vref iref_out iref_in 0
xmirror iref_in trim0 trim1 trim2 vbn_start vbn_stop vbp_reset supply 0 starve_mirror
etrim0 trim0 0 supply 0 {trim_bit0}
etrim1 trim1 0 supply 0 {trim_bit1}
etrim2 trim2 0 supply 0 {trim_bit2}

* REPLICA STARVING DEVICES
* Eight separate replicas a line average out their own mismatch, so their mean current follows the
* line's bias alone.
vstart supply start_drain 0
xstart1 start_drain vbn_start 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstart2 start_drain vbn_start 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstart3 start_drain vbn_start 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstart4 start_drain vbn_start 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstart5 start_drain vbn_start 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstart6 start_drain vbn_start 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstart7 start_drain vbn_start 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstart8 start_drain vbn_start 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
vstop supply stop_drain 0
xstop1 stop_drain vbn_stop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstop2 stop_drain vbn_stop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstop3 stop_drain vbn_stop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstop4 stop_drain vbn_stop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstop5 stop_drain vbn_stop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstop6 stop_drain vbn_stop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstop7 stop_drain vbn_stop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstop8 stop_drain vbn_stop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The nodeset places the beta multiplier in its running state, as in the startup bench.
.nodeset v(xbias.xcore.pgate)={vdd-0.7} v(xbias.ngate)=0.75 v(xbias.xcore.kick)=0

.control

* OPERATING POINT
save vbn_start vbn_stop supply vref#branch vstart#branch vstop#branch vsupply#branch
op
let vbn_start_mv = 1000 * v(vbn_start)
let vbn_stop_mv = 1000 * v(vbn_stop)
let replica_start_ua = 1e6 * i(vstart) / 8
let replica_stop_ua = 1e6 * i(vstop) / 8
let iref_ua = 1e6 * i(vref)
let bias_uw = 1e6 * v(supply) * (-i(vsupply) - i(vstart) - i(vstop))
echo "vbn_start_mv = $&vbn_start_mv"
echo "vbn_stop_mv = $&vbn_stop_mv"
echo "replica_start_ua = $&replica_start_ua"
echo "replica_stop_ua = $&replica_stop_ua"
echo "iref_ua = $&iref_ua"
echo "bias_uw = $&bias_uw"
.endc

.end
