Edge conditioner delay, edge and idle level

.include spice/vernier_array.spice
.include benches/typical_trim.spice
.include benches/column_slice.spice

* SUPPLY AND INPUTS
vsupply vdd 0 {vdd}
vin source 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
rin source in 500
* arm falls while in is low, then in pulses twice more into the disarmed conditioner
varm arm_source 0 pwl(0 {vdd} 20.5n {vdd} 20.55n 0)
rarm arm_source arm 500

* CONDITIONER AND LOAD
xdut in arm out vdd 0 edge_conditioner
cwire out 0 3f   $ route to the first column, estimated

* FIRST TWO COLUMNS ON THEIR BIAS
xbias vbn_start vbn_stop vbp_reset vdd 0 bias_chain
rstop_idle stop_idle 0 50
xstartreset out stop_idle start_reset vdd 0 line_reset_driver
xstopreset stop_idle 0 stop_reset vdd 0 line_reset_driver
xholdload out vdd 0 reset_hold_load
creststart start_reset 0 0.33p
creststop stop_reset 0 0.33p
xcolumn1 out stop_idle s1 p1 q1 start_reset stop_reset vbn_start vbn_stop vbp_reset vdd 0 vernier_column
xcolumn2 s1 p1 s2 p2 q2 start_reset stop_reset vbn_start vbn_stop vbp_reset vdd 0 vernier_column

.control
save in out vdd
tran 1p 42n

* MEASUREMENTS
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9
meas tran delay_s trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran edge_s trig v(out) val=$&low rise=1 targ v(out) val=$&high rise=1
meas tran idle_max max v(out) from=21n to=42n
let delay_ps = delay_s*1e12
let edge_ps = edge_s*1e12
echo "delay_ps = $&delay_ps"
echo "edge_ps = $&edge_ps"
echo "out_idle_v = $&idle_max"
.endc
.end
