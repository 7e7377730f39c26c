Selkie-Vernier model characterisation: tap delays of the macro in one conversion beyond full scale

* model/characterise.py points HEADER and NETLIST at the run's files, and replaces STARVED_START and
* STARVED_STOP with column 32's starved nodes, which are named differently in the extracted array.
.include HEADER
.include NETLIST
.include spice/selkie_vernier.spice
.include benches/capture_loads.spice
.include benches/typical_trim.spice

.option klu

* TIMING
* Conversion 0 follows arm and is discarded; conversion 1 is measured. Its interval lies beyond full
* scale, so the start line is held until its edge has passed every stage before the stop edge arrives.
.param period = 20n
.param half = 10n
.param edge = 50p
.param arm_rise = 1n
.param launch0 = 2n
.param interval = 2600p
.param tstop = 35.5n

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

* LAUNCH CLOCK AND REPLICA PATH
vstart start_source 0 pulse(0 {vdd} {launch0} {edge} {edge} {half-edge} {period})
rstart start_source start 50
vstop stop_source 0 pulse(0 {vdd} {launch0+interval} {edge} {edge} {half-edge} {period})
rstop stop_source stop 50

* STATIC CONTROLS
* arm rises while both inputs are low
varm arm_source 0 pwl(0 0 {arm_rise} 0 {arm_rise+edge} {vdd})
rarm arm_source arm 1k
vtrim0 trim0_source 0 {trim_bit0*vdd}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {trim_bit1*vdd}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {trim_bit2*vdd}
rtrim2 trim2_source trim2 1k

* MACRO AND ITS CAPTURE REGISTERS
xdut start stop arm trim0 trim1 trim2 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17
+ q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41
+ q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 done
+ vdd 0 selkie_vernier
xloads q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25
+ q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49
+ q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 vdd 0 capture_loads
cw_done done 0 2f   $ route to the control logic, estimated

.tran 20p {tstop}

.control
save v(vdd_source) v(start) v(stop) v(done) v(xdut.start_line) v(xdut.stop_line)
let k = 1
while k <= 63
  save v(xdut.xarray.s$&k) v(xdut.xarray.p$&k)
  let k = k + 1
end
save v(STARVED_START) v(STARVED_STOP)
run

let vhalf = v(vdd_source)[0]/2
let vhigh = 0.9*v(vdd_source)[0]
let vlow = 0.1*v(vdd_source)[0]
let launch = 22e-9
let edge_from = 21e-9
let taps_end = 35.5e-9

* PINS AND LINE INPUTS
* Every time is printed in ps after the launch source starts its edge.
meas tran start_pin when v(start)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
meas tran stop_pin when v(stop)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
meas tran ts0 when v(xdut.start_line)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
meas tran tp0 when v(xdut.stop_line)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
let start_ps = (start_pin - launch)*1e12
let stop_ps = (stop_pin - launch)*1e12
echo "pin_crossings $&start_ps $&stop_ps"
let start_ps = (ts0 - launch)*1e12
let stop_ps = (tp0 - launch)*1e12
echo "tap_crossings 0 $&start_ps $&stop_ps"

* TAPS
let k = 1
while k <= 63
  meas tran ts$&k when v(xdut.xarray.s$&k)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
  meas tran tp$&k when v(xdut.xarray.p$&k)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
  let start_ps = (ts$&k - launch)*1e12
  let stop_ps = (tp$&k - launch)*1e12
  echo "tap_crossings $&k $&start_ps $&stop_ps"
  let k = k + 1
end

* STARVED NODES
* The fall of column 32's starved nodes, 90 % to 10 %, sets the ramps of the arbiter deck's drivers.
meas tran start_fall_from when v(STARVED_START)=$&vhigh fall=1 from=$&edge_from to=$&taps_end
meas tran start_fall_to when v(STARVED_START)=$&vlow fall=1 from=$&edge_from to=$&taps_end
meas tran stop_fall_from when v(STARVED_STOP)=$&vhigh fall=1 from=$&edge_from to=$&taps_end
meas tran stop_fall_to when v(STARVED_STOP)=$&vlow fall=1 from=$&edge_from to=$&taps_end
let start_fall_ps = (start_fall_to - start_fall_from)*1e12
let stop_fall_ps = (stop_fall_to - stop_fall_from)*1e12
echo "starved_falls $&start_fall_ps $&stop_fall_ps"

* DONE TOGGLE
meas tran done_at when v(done)=$&vhalf cross=1 from=$&launch to=$&taps_end
let done_ps = (done_at - launch)*1e12
echo "done_toggle $&done_ps"
.endc

.end
