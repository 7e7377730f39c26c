Selkie-Vernier array: one measured conversion of the delay-line array on its own bias

.include spice/vernier_array.spice
.include spice/edge_conditioner.spice
.include spice/gm_bias.spice
.include spice/starve_mirror.spice
.include benches/capture_loads.spice
.include benches/typical_trim.spice

.option klu

* TIMING
* Period 0 converts once so that the lines and their bias start from a used state; period 1 is measured.
* The interval lies beyond full scale, so the start line is held until its edge has passed every stage.
.param period = 20n
.param half = 10n
.param edge = 50p
.param launch0 = 2n
.param interval = 2600p
.param tstop = 42n

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

* LAUNCH CLOCK AND REPLICA PATH
vstart start_source 0 pulse(0 {vdd} {launch0} {edge} {edge} {half-edge} {period})
rstart start_source start 50
vstop stop_source 0 pulse(0 {vdd} {launch0+interval} {edge} {edge} {half-edge} {period})
rstop stop_source stop 50

* CONDITIONERS, ARMED
varm arm_source 0 {vdd}
rarm arm_source arm 1k
xstart_cond start arm start_line vdd 0 edge_conditioner
xstop_cond stop arm stop_line vdd 0 edge_conditioner
cw_start_line start_line 0 3f   $ route to the first column, estimated
cw_stop_line stop_line 0 3f

* BIAS AT THE TYPICAL TRIM CODE
xbias iref vdd 0 gm_bias
xmirror iref trim0 trim1 trim2 vbn_start vbn_stop vbp_reset vdd 0 starve_mirror
vtrim0 trim0_source 0 {trim_bit0*vdd}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {trim_bit1*vdd}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {trim_bit2*vdd}
rtrim2 trim2_source trim2 1k
cw_iref iref 0 5f                 $ 50 um from bias to mirror, estimated
cw_vbn_start vbn_start 0 10f      $ 100 um to the array's bias rail, estimated
cw_vbn_stop vbn_stop 0 10f
cw_vbp_reset vbp_reset 0 10f

* ARRAY AND ITS CAPTURE REGISTERS
xarray start_line stop_line vbn_start vbn_stop vbp_reset q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13
+ q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37
+ q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61
+ q62 q63 done vdd 0 vernier_array
xloads q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25
+ q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49
+ q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 vdd 0 capture_loads
cw_done done 0 2f   $ route to the control logic, estimated

.tran 20p {tstop}

.control
save i(vsupply) v(vdd_source) v(start) v(stop) v(done) v(start_line) v(stop_line) v(vbn_start) v(vbn_stop)
let k = 1
while k <= 63
  save v(q$&k) v(xarray.s$&k) v(xarray.p$&k)
  let k = k + 1
end
run

let vhalf = v(vdd_source)[0]/2
let launch = 22e-9
let edge_from = 21e-9
let window_end = 32e-9
let taps_end = 41e-9
let capture = launch + 19.9e-9

* POWER OVER THE MEASURED PERIOD
let supply_power = -v(vdd_source)*i(vsupply)
meas tran supply_avg avg supply_power from=22e-9 to=42e-9
let power_mw = supply_avg*1e3
echo "supply_mw = $&power_mw"

* BIAS-LINE SAG DURING THE CONVERSION
meas tran vbn_start_rest find v(vbn_start) at=$&launch
meas tran vbn_stop_rest find v(vbn_stop) at=$&launch
meas tran vbn_start_low min v(vbn_start) from=$&launch to=$&taps_end
meas tran vbn_stop_low min v(vbn_stop) from=$&launch to=$&taps_end
let start_sag = (vbn_start_rest - vbn_start_low)*1e3
let stop_sag = (vbn_stop_rest - vbn_stop_low)*1e3
echo "vbn_start_sag_mv = $&start_sag"
echo "vbn_stop_sag_mv = $&stop_sag"

* CODE AND DONE
meas tran start_at when v(start)=$&vhalf rise=1 from=$&edge_from to=$&window_end
meas tran stop_at when v(stop)=$&vhalf rise=1 from=$&edge_from to=$&window_end
meas tran done_at when v(done)=$&vhalf cross=1 from=$&launch to=$&capture
let done_ns = (done_at - start_at)*1e9
echo "done_ns = $&done_ns"
let interval_ps = floor((stop_at - start_at)*1e12 + 0.5)
let k = 1
while k <= 63
  meas tran qv$&k find v(q$&k) at=$&capture
  let k = k + 1
end
echo -n "conversion c1 $&interval_ps "
let k = 1
while k <= 63
  if qv$&k > vhalf
    echo -n 1
  else
    echo -n 0
  end
  let k = k + 1
end
echo

* TAP CROSSINGS
* stage 0 is the pair of array inputs
meas tran ts0 when v(start_line)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
meas tran tp0 when v(stop_line)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
let start_ps = (ts0 - launch)*1e12
let stop_ps = (tp0 - launch)*1e12
echo "taps c1 0 $&start_ps $&stop_ps"
let k = 1
while k <= 63
  meas tran ts$&k when v(xarray.s$&k)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
  meas tran tp$&k when v(xarray.p$&k)=$&vhalf rise=1 from=$&edge_from to=$&taps_end
  let start_ps = (ts$&k - launch)*1e12
  let stop_ps = (tp$&k - launch)*1e12
  echo "taps c1 $&k $&start_ps $&stop_ps"
  let k = k + 1
end
.endc

.end
