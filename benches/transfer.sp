Selkie-Vernier transfer: eight conversions at 50 MHz under the control logic

.include spice/selkie_vernier.spice
.include benches/capture_loads.spice
.include benches/typical_trim.spice
.include benches/controlled_macro.spice

* control logic compiled by make with a hold-off of one cycle; its outputs follow a clock edge by
* about the clock-to-q of a sky130_fd_sc_hd flip-flop
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/selkie_vernier_ctrl.vvp"] delay=350p

.option klu

* TIMING
* Period 0 is disarmed and shows that both lines stay low. Period 1 is the first conversion after arm
* rises, which the control logic discards because the lines and their bias start from rest; periods 2
* to 9 are the eight conversions c1 to c8. Period 10 (c9) has no stop edge, and period 11 (c10) has
* its stop edge 14 ns after launch, so done toggles after the capture. Both must set late.
.param period = 20n
.param half = 10n
.param edge = 50p
.param launch0 = 2n
.param interval0 = 500p
.param warmup = 500p
.param interval1 = -100p
.param interval2 = 0
.param interval3 = 250p
.param interval4 = 500p
.param interval5 = 750p
.param interval6 = 1000p
.param interval7 = 1250p
.param interval8 = 2600p
.param interval10 = 14n
.param reset_release = 1n
.param tstop = 265n

* REPLICA PATH
* 50 ohm driver with 50 ps edges; stop is the launch clock delayed by each period's interval
vstop stop_source 0 pwl(0 0
+ {launch0+interval0} 0 {launch0+interval0+edge} {vdd}
+ {launch0+interval0+half} {vdd} {launch0+interval0+half+edge} 0
+ {launch0+1*period+warmup} 0 {launch0+1*period+warmup+edge} {vdd}
+ {launch0+1*period+warmup+half} {vdd} {launch0+1*period+warmup+half+edge} 0
+ {launch0+2*period+interval1} 0 {launch0+2*period+interval1+edge} {vdd}
+ {launch0+2*period+interval1+half} {vdd} {launch0+2*period+interval1+half+edge} 0
+ {launch0+3*period+interval2} 0 {launch0+3*period+interval2+edge} {vdd}
+ {launch0+3*period+interval2+half} {vdd} {launch0+3*period+interval2+half+edge} 0
+ {launch0+4*period+interval3} 0 {launch0+4*period+interval3+edge} {vdd}
+ {launch0+4*period+interval3+half} {vdd} {launch0+4*period+interval3+half+edge} 0
+ {launch0+5*period+interval4} 0 {launch0+5*period+interval4+edge} {vdd}
+ {launch0+5*period+interval4+half} {vdd} {launch0+5*period+interval4+half+edge} 0
+ {launch0+6*period+interval5} 0 {launch0+6*period+interval5+edge} {vdd}
+ {launch0+6*period+interval5+half} {vdd} {launch0+6*period+interval5+half+edge} 0
+ {launch0+7*period+interval6} 0 {launch0+7*period+interval6+edge} {vdd}
+ {launch0+7*period+interval6+half} {vdd} {launch0+7*period+interval6+half+edge} 0
+ {launch0+8*period+interval7} 0 {launch0+8*period+interval7+edge} {vdd}
+ {launch0+8*period+interval7+half} {vdd} {launch0+8*period+interval7+half+edge} 0
+ {launch0+9*period+interval8} 0 {launch0+9*period+interval8+edge} {vdd}
+ {launch0+9*period+interval8+half} {vdd} {launch0+9*period+interval8+half+edge} 0
+ {launch0+11*period+interval10} 0 {launch0+11*period+interval10+edge} {vdd}
+ {launch0+11*period+interval10+half} {vdd} {launch0+11*period+interval10+half+edge} 0)
rstop stop_source stop 50

.tran 20p {tstop}

.control
save i(vsupply) v(vdd_source) v(start) v(stop) v(done) v(xdut.start_line) v(xdut.stop_line)
save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(late)
let k = 1
while k <= 63
  save v(q$&k) v(xdut.xarray.s$&k) v(xdut.xarray.p$&k)
  let k = k + 1
end
run

let vhalf = v(vdd_source)[0]/2
let period = 20e-9
let launch0 = 2e-9

* DISARMED LINES
meas tran line_start_max max v(xdut.start_line) from=0 to=12e-9
meas tran line_stop_max max v(xdut.stop_line) from=0 to=12e-9
let disarmed_v = max(line_start_max, line_stop_max)
echo "disarmed_line_v = $&disarmed_v"

* POWER OVER THE EIGHT CONVERSIONS
let supply_power = -v(vdd_source)*i(vsupply)
meas tran supply_avg avg supply_power from=42e-9 to=202e-9
let power_mw = supply_avg*1e3
echo "supply_mw = $&power_mw"

* CODES, DONE AND TAPS
* q is read just before the next launch edge, where the control logic captures it. done toggles once
* the stop edge has passed every arbiter, and the stop line is released when its input falls.
let n = 1
while n <= 8
  let launch = launch0 + (n + 1)*period
  let capture = launch + 19.9e-9
  let window_end = launch + 10e-9
  let period_end = launch + 20e-9
  let edge_from = launch - 1e-9
  meas tran start_at$&n when v(start)=$&vhalf rise=1 from=$&edge_from to=$&window_end
  meas tran stop_at$&n when v(stop)=$&vhalf rise=1 from=$&edge_from to=$&window_end
  meas tran done_at$&n when v(done)=$&vhalf cross=1 from=$&launch to=$&period_end
  meas tran last_at$&n when v(xdut.xarray.p63)=$&vhalf rise=1 from=$&launch to=$&period_end
  meas tran release_at$&n when v(xdut.stop_line)=$&vhalf fall=1 from=$&launch to=$&period_end
  let interval_ps = floor((stop_at$&n - start_at$&n)*1e12 + 0.5)
  let done_ps = (done_at$&n - start_at$&n)*1e12
  let capture_ps = (capture - start_at$&n)*1e12
  let last_ps = (last_at$&n - start_at$&n)*1e12
  let release_ps = (release_at$&n - start_at$&n)*1e12
  let k = 1
  while k <= 63
    let index = n*100 + k
    meas tran qv$&index find v(q$&k) at=$&capture
    let k = k + 1
  end
  echo -n "conversion c$&n $&interval_ps "
  let k = 1
  while k <= 63
    let index = n*100 + k
    if qv$&index > vhalf
      echo -n 1
    else
      echo -n 0
    end
    let k = k + 1
  end
  echo
  echo "completion c$&n $&done_ps $&capture_ps"
  echo "release c$&n $&last_ps $&release_ps"
  let n = n + 1
end

* CONTROL LOGIC OUTPUTS
* The logic registers its result one cycle after the capture edge; it is read 2 ns after that.
let n = 1
while n <= 10
  let read_at = launch0 + (n + 3)*period + 2e-9
  * an unknown output (0.5 V) prints as x, which the post script rejects
  let unknown = 0
  let code = 0
  let bit = 5
  while bit >= 0
    meas tran code_bit$&n$&bit find v(code$&bit) at=$&read_at
    let unknown = unknown + (abs(code_bit$&n$&bit - 0.5) lt 0.25)
    let code = 2*code + (code_bit$&n$&bit gt 0.5)
    let bit = bit - 1
  end
  meas tran valid_at$&n find v(valid) at=$&read_at
  meas tran late_at$&n find v(late) at=$&read_at
  let unknown = unknown + (abs(valid_at$&n - 0.5) lt 0.25) + (abs(late_at$&n - 0.5) lt 0.25)
  let valid_bit = valid_at$&n gt 0.5
  let late_bit = late_at$&n gt 0.5
  if unknown > 0
    echo "logic c$&n x x x"
  else
    echo "logic c$&n $&code $&valid_bit $&late_bit"
  end
  let n = n + 1
end

* TAP CROSSINGS
* Conversion 8, beyond full scale, holds the start line until its edge has passed every stage.
let launch = launch0 + 9*period
let edge_from = launch - 1e-9
let taps_end = launch + 19e-9
* stage 0 is the pair of line inputs
meas tran ts0 when v(xdut.start_line)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
meas tran tp0 when v(xdut.stop_line)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
let start_ps = (ts0 - launch)*1e12
let stop_ps = (tp0 - launch)*1e12
echo "taps c8 0 $&start_ps $&stop_ps"
let k = 1
while k <= 63
  meas tran ts$&k when v(xdut.xarray.s$&k)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
  meas tran tp$&k when v(xdut.xarray.p$&k)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
  let start_ps = (ts$&k - launch)*1e12
  let stop_ps = (tp$&k - launch)*1e12
  echo "taps c8 $&k $&start_ps $&stop_ps"
  let k = k + 1
end
.endc

.end
