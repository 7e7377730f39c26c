Selkie-Vernier agreement: eight conversions for comparison with the model

.include spice/selkie_vernier.spice
.include benches/capture_loads.spice
.include benches/typical_trim.spice
.include benches/controlled_macro.spice

* control logic compiled beside the run by scripts/agreement.py; its outputs follow a clock edge by
* about the clock-to-q of a sky130_fd_sc_hd flip-flop
.model controller d_cosim simulation="ivlng" sim_args=["./selkie_vernier_ctrl.vvp"] delay=350p

.option klu

* TIMING
* As in the transfer bench: period 0 disarmed, period 1 discarded, periods 2 to 9 the conversions a1
* to a8. None of these eight intervals is one of the transfer bench's. Period 10 (a9) gives only
* tap crossings, at the characterisation's interval beyond full scale, and ends before a8's code is
* read.
.param period = 20n
.param half = 10n
.param edge = 50p
.param launch0 = 2n
.param interval0 = 500p
.param warmup = 500p
.param interval1 = 120p
.param interval2 = 280p
.param interval3 = 440p
.param interval4 = 610p
.param interval5 = 780p
.param interval6 = 940p
.param interval7 = 1110p
.param interval8 = 1330p
.param interval9 = 2600p
.param reset_release = 1n
.param tstop = 225n

* REPLICA PATH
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
+ {launch0+10*period+interval9} 0 {launch0+10*period+interval9+edge} {vdd}
+ {launch0+10*period+interval9+half} {vdd} {launch0+10*period+interval9+half+edge} 0)
rstop stop_source stop 50

.tran 20p {tstop}

.control
save v(vdd_source) v(start) v(stop) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(late)
save v(xdut.start_line) v(xdut.stop_line)
let k = 1
while k <= 63
  save v(q$&k) v(xdut.xarray.s$&k) v(xdut.xarray.p$&k)
  let k = k + 1
end
run

let vhalf = v(vdd_source)[0]/2
let period = 20e-9
let launch0 = 2e-9

* ARBITERS AND LOGIC
* q is read just before the capture edge, the logic's outputs 2 ns after the next edge, where the
* logic registers its result.
let n = 1
while n <= 8
  let launch = launch0 + (n + 1)*period
  let capture = launch + 19.9e-9
  let read_at = launch + 42e-9
  let edge_from = launch - 1e-9
  let window_end = launch + 10e-9
  meas tran start_at$&n when v(start)=$&vhalf rise=1 from=$&edge_from to=$&window_end
  meas tran stop_at$&n when v(stop)=$&vhalf rise=1 from=$&edge_from to=$&window_end
  let interval_ps = floor((stop_at$&n - start_at$&n)*1e12 + 0.5)
  let k = 1
  while k <= 63
    let index = n*100 + k
    meas tran qv$&index find v(q$&k) at=$&capture
    let k = k + 1
  end
  echo -n "conversion a$&n $&interval_ps "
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
    echo "logic a$&n x x x"
  else
    echo "logic a$&n $&code $&valid_bit $&late_bit"
  end
  let n = n + 1
end

* TAP CROSSINGS
* Conversion a9 holds the start line until its edge has passed every stage. Each line's crossings
* are printed in ps after its own pin's, as the model characterisation takes its stage delays.
let launch = launch0 + 10*period
let edge_from = launch - 1e-9
let taps_end = launch + 19e-9
meas tran start_pin when v(start)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
meas tran stop_pin when v(stop)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
meas tran ts0 when v(xdut.start_line)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
meas tran tp0 when v(xdut.stop_line)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
let start_ps = (ts0 - start_pin)*1e12
let stop_ps = (tp0 - stop_pin)*1e12
echo "taps a9 0 $&start_ps $&stop_ps"
let k = 1
while k <= 63
  meas tran ts$&k when v(xdut.xarray.s$&k)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
  meas tran tp$&k when v(xdut.xarray.p$&k)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
  let start_ps = (ts$&k - start_pin)*1e12
  let stop_ps = (tp$&k - stop_pin)*1e12
  echo "taps a9 $&k $&start_ps $&stop_ps"
  let k = k + 1
end
.endc

.end
