Selkie-Vernier droop: mid-scale code under a 90 mV supply droop

.include spice/selkie_vernier.spice
.include benches/capture_loads.spice
.include benches/typical_trim.spice

.option klu

* TIMING
* Period 0 is the first conversion after arm rises, which the control logic discards. Period 1
* converts quietly; periods 2 to 4 see the droop edge before the start edge, between the edges and at
* catch-up. The first run aims the interval at mid-scale and sets the edge times.
.param period = 20n
.param half = 10n
.param edge = 50p
.param launch0 = 2n
.param interval = 800p
.param catchup = 2.5n
.param droop_edge = 1n
.param droop_depth = 90m
.param vtop = {max(vdd, 1.8)}
.param droop1 = {launch0 + 2*period - 1.5n}
.param droop2 = {launch0 + 3*period + interval/2 - droop_edge/2}
.param droop3 = {launch0 + 4*period + catchup - droop_edge/2}

* SUPPLY
* each droop is held until the stop input falls and released before the next launch
vsupply vdd_source 0 pwl(0 {vtop}
+ {droop1} {vtop} {droop1+droop_edge} {vtop-droop_depth}
+ {launch0+2*period+half+interval} {vtop-droop_depth} {launch0+2*period+half+interval+1n} {vtop}
+ {droop2} {vtop} {droop2+droop_edge} {vtop-droop_depth}
+ {launch0+3*period+half+interval} {vtop-droop_depth} {launch0+3*period+half+interval+1n} {vtop}
+ {droop3} {vtop} {droop3+droop_edge} {vtop-droop_depth}
+ {launch0+4*period+half+interval} {vtop-droop_depth} {launch0+4*period+half+interval+1n} {vtop})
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
save v(vdd_source) v(start) v(stop)
save v(xdut.start_line) v(xdut.stop_line) v(xdut.vbn_start) v(xdut.vbn_stop)
let k = 1
while k <= 63
  save v(q$&k) v(xdut.xarray.s$&k) v(xdut.xarray.p$&k)
  let k = k + 1
end

* AIMING RUN
* one quiet conversion at the default interval gives each tap's skew
tran 20p 22n
let vhalf = v(vdd_source)[0]/2
let launch = 2e-9
let edge_from = 1e-9
let window_end = 12e-9
let taps_end = 21e-9
meas tran aim_start when v(start)=$&vhalf rise=1 from=1e-9 to=$&window_end
meas tran aim_stop when v(stop)=$&vhalf rise=1 from=1e-9 to=$&window_end
let aim_interval = aim_stop - aim_start
let code = 0
let k = 1
while k <= 63
  meas tran aim_q$&k find v(q$&k) at=21.9e-9
  if aim_q$&k > vhalf
    let code = code + 1
  end
  let k = k + 1
end
let k = 1
* A mid-scale interval releases the start line before its edge reaches the last stages, so the taps
* are timed up to stage 56 only.
while k <= 56
  meas tran aim_ts$&k when v(xdut.xarray.s$&k)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
  meas tran aim_tp$&k when v(xdut.xarray.p$&k)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
  let k = k + 1
end

* The arbiters' threshold skew lies between the last stage that read 1 and the first that read 0.
* Outside the range it is taken as zero; the interval then lands near mid-scale and is used as it is.
let threshold = 0
if code > 0
  if code < 56
    let next = code + 1
    let threshold = ((aim_tp$&code - aim_ts$&code) + (aim_tp$&next - aim_ts$&next))/2
  end
end
let skew_mid = ((aim_tp32 - aim_ts32) + (aim_tp33 - aim_ts33))/2
let interval_mid = aim_interval + threshold - skew_mid
let catchup_mid = (aim_ts32 + aim_ts33)/2 - launch
let interval_mid_ps = interval_mid*1e12
echo "aim_code $&code interval_mid_ps $&interval_mid_ps"

* QUIET AND DROOPED CONVERSIONS
alterparam interval = $&interval_mid
alterparam catchup = $&catchup_mid
reset
tran 20p 102n

let vhalf = v(vdd_source)[0]/2
let n = 0
while n <= 3
  if n = 0
    set label = quiet
  end
  if n = 1
    set label = before
  end
  if n = 2
    set label = between
  end
  if n = 3
    set label = catchup
  end
  let launch = 2e-9 + (n + 1)*20e-9
  let capture = launch + 19.9e-9
  let window_end = launch + 10e-9
  let taps_end = launch + 19e-9
  let edge_from = launch - 1e-9
  meas tran start_at$&n when v(start)=$&vhalf rise=1 from=$&edge_from to=$&window_end
  * bias lines at the start edge
  meas tran vbn_start_at$&n find v(xdut.vbn_start) at=$&launch
  meas tran vbn_stop_at$&n find v(xdut.vbn_stop) at=$&launch
  meas tran stop_at$&n when v(stop)=$&vhalf rise=1 from=$&edge_from to=$&window_end
  let interval_ps = (stop_at$&n - start_at$&n)*1e12
  let k = 1
  while k <= 63
    let index = n*100 + k
    meas tran qv$&index find v(q$&k) at=$&capture
    let k = k + 1
  end
  echo -n "conversion $label $&interval_ps "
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
  meas tran ts_line$&n when v(xdut.start_line)=$&vhalf rise=1 from=$&edge_from to=$&window_end
  meas tran tp_line$&n when v(xdut.stop_line)=$&vhalf rise=1 from=$&edge_from to=$&window_end
  let start_ps = (ts_line$&n - launch)*1e12
  let stop_ps = (tp_line$&n - launch)*1e12
  echo "taps $label 0 $&start_ps $&stop_ps"
  let k = 1
  while k <= 56
    let index = n*100 + k
    meas tran ts$&index when v(xdut.xarray.s$&k)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
    meas tran tp$&index when v(xdut.xarray.p$&k)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
    let start_ps = (ts$&index - launch)*1e12
    let stop_ps = (tp$&index - launch)*1e12
    echo "taps $label $&k $&start_ps $&stop_ps"
    let k = k + 1
  end
  let n = n + 1
end
.endc

.end
