* TIMING
* The macro converts every period from arm. The drooped run starts from an operating point on the
* low supply, so its bias has settled there, and converts five times on it before its supply recovers
* with a 1 ns edge at a set delay after the launch edge of the sixth conversion, the one measured. The
* reference run converts on the steady supply and is measured in the same conversion.
.param period = 20n
.param half = 10n
.param edge = 50p
.param launch0 = 2n
.param interval = 830p
.param droop_edge = 1n
.param droop_depth = 90m
.param vtop = {max(vdd, 1.8)}
.csparam vtop = {vtop}
.csparam droop_depth = {droop_depth}
.csparam droop_edge = {droop_edge}

* SUPPLY
* The control section sets each run's wave. A new wave and no reset keeps a single copy of the
* circuit, which holds about 1.5 GB.
vsupply vdd_source 0 pwl(0 {vtop} 1 {vtop})
rsupply vdd_source vdd 0.5

* LAUNCH CLOCK AND REPLICA PATH
vstart start_source 0 pulse(0 {vtop} {launch0} {edge} {edge} {half-edge} {period})
rstart start_source start 50
vstop stop_source 0 pulse(0 {vtop} {launch0+interval} {edge} {edge} {half-edge} {period})
rstop stop_source stop 50

* STATIC CONTROLS
varm arm_source 0 pwl(0 0 0.5n 0 {0.5n+edge} {vtop})
rarm arm_source arm 1k
vtrim0 trim0_source 0 {trim_bit0*vtop}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {trim_bit1*vtop}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {trim_bit2*vtop}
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

.control
save v(vdd_source) v(start) v(stop) v(xdut.start_line) v(xdut.stop_line)
let k = 1
while k <= 63
  save v(q$&k) v(xdut.xarray.s$&k) v(xdut.xarray.p$&k)
  let k = k + 1
end

* Run 0 is the reference, and runs 1 to 3 recover 1, 2 and 3 ns after the launch edge. Each run
* ends once the stop edge has passed tap 56 in the measured conversion.
let launch = 2e-9 + 5*20e-9
let window_end = launch + 10e-9
let taps_end = launch + 12e-9
let capture = launch + 11.9e-9
let edge_from = launch - 1e-9
let low = vtop - droop_depth
let run = 0
while run <= 3
  set label = quiet
  if run > 0
    let recovery = launch + run*1e-9
    let recovered = recovery + droop_edge
    alter @vsupply[pwl] = [ 0 $&low $&recovery $&low $&recovered $&vtop ]
  end
  if run = 1
    set label = recovery_1ns
  end
  if run = 2
    set label = recovery_2ns
  end
  if run = 3
    set label = recovery_3ns
  end
  tran 20p 114n 0 $&max_step

  let vhalf = vecmax(v(vdd_source))/2

  let index0 = run*100
  meas tran start_at$&index0 when v(start)=$&vhalf rise=1 from=$&edge_from to=$&window_end
  meas tran stop_at$&index0 when v(stop)=$&vhalf rise=1 from=$&edge_from to=$&window_end
  let interval_ps = (stop_at$&index0 - start_at$&index0)*1e12
  let k = 1
  while k <= 63
    let index = index0 + k
    meas tran qv$&index find v(q$&k) at=$&capture
    let k = k + 1
  end
  echo -n "conversion $label $&interval_ps "
  let k = 1
  while k <= 63
    let index = index0 + k
    if qv$&index > vhalf
      echo -n 1
    else
      echo -n 0
    end
    let k = k + 1
  end
  echo

  meas tran ts_line$&index0 when v(xdut.start_line)=$&vhalf rise=1 from=$&edge_from to=$&window_end
  meas tran tp_line$&index0 when v(xdut.stop_line)=$&vhalf rise=1 from=$&edge_from to=$&window_end
  let start_ps = (ts_line$&index0 - launch)*1e12
  let stop_ps = (tp_line$&index0 - launch)*1e12
  echo "taps $label 0 $&start_ps $&stop_ps"
  let k = 1
  while k <= 56
    let index = index0 + k
    meas tran ts$&index when v(xdut.xarray.s$&k)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
    meas tran tp$&index when v(xdut.xarray.p$&k)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
    let start_ps = (ts$&index - launch)*1e12
    let stop_ps = (tp$&index - launch)*1e12
    echo "taps $label $&k $&start_ps $&stop_ps"
    let k = k + 1
  end
  let run = run + 1
end
.endc
