Selkie-Vernier trim settling: the first valid conversion after a trim step

* The whole array is simulated, not a column slice, because the settling is set by everything that
* hangs on vbn_start: the line decoupling, the gates of all 64 start stages and their wiring. The
* lines idle through the settling time, so the long wait costs few time steps.

.include spice/vernier_array.spice
.include spice/edge_conditioner.spice
.include spice/gm_bias.spice
.include spice/starve_mirror.spice
.include benches/capture_loads.spice

.option klu

* TIMING
* The control takes the new code at launch edge 0 (trim_edge) and counts settle_cycles edges with
* arm low. arm rises on the falling edge after the count ends, the conversion launched next is
* discarded, and the one launched settle_cycles + 2 periods after the change is the first valid one.
* The launch clock is held low until the discarded conversion: with arm low the lines see no edge,
* so a quiet input stands for the disarmed cycles.
.param settle_cycles = 80
.param code_from = 0
.param code_to = 7
.param period = 20n
.param half = 10n
.param edge = 50p
.param interval = 2600p
.param trim_edge = 20n
.param clock_to_q = 350p
.param first_launch = {trim_edge + (settle_cycles + 1)*period}

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

* LAUNCH CLOCK AND REPLICA PATH
* the interval lies beyond full scale, so every tap of both lines is timed
vstart start_source 0 pulse(0 {vdd} {first_launch} {edge} {edge} {half-edge} {period})
rstart start_source start 50
vstop stop_source 0 pulse(0 {vdd} {first_launch+interval} {edge} {edge} {half-edge} {period})
rstop stop_source stop 50

* TIME POINTS
* The settling wait runs with steps of up to 1 ns, since only the bias lines move. From 1 ns before
* the first conversion, for 38 ns, this source has a corner every 20 ps, the step limit of the array
* and transfer benches. ngspice takes the first step after each corner at a tenth of the spacing and
* at first order, which gave about 4.5 time points every 20 ps in a small test deck, finer than
* there. It drives nothing but its own resistor.
vpace pace 0 pulse(0 1 {first_launch - 1n} 20p 20p 20p 80p 475)
rpace pace 0 1k

* CONDITIONERS
varm arm_source 0 {vdd}
rarm arm_source arm 1k
xstart_cond start arm start_line vdd 0 edge_conditioner
xstop_cond stop arm stop_line vdd 0 edge_conditioner
cw_start_line start_line 0 3f   $ route to the first column, estimated
cw_stop_line stop_line 0 3f

* TRIM PINS
* The trim register's outputs, 1 k each, step from code_from to code_to one clock-to-q after
* the launch edge.
.param from_bit0 = {code_from - 2*floor(code_from/2)}
.param from_bit1 = {floor(code_from/2) - 2*floor(code_from/4)}
.param from_bit2 = {floor(code_from/4)}
.param to_bit0 = {code_to - 2*floor(code_to/2)}
.param to_bit1 = {floor(code_to/2) - 2*floor(code_to/4)}
.param to_bit2 = {floor(code_to/4)}
.param trim_at = {trim_edge + clock_to_q}
vtrim0 trim0_source 0 pwl(0 {from_bit0*vdd} {trim_at} {from_bit0*vdd} {trim_at+edge} {to_bit0*vdd})
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 pwl(0 {from_bit1*vdd} {trim_at} {from_bit1*vdd} {trim_at+edge} {to_bit1*vdd})
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 pwl(0 {from_bit2*vdd} {trim_at} {from_bit2*vdd} {trim_at+edge} {to_bit2*vdd})
rtrim2 trim2_source trim2 1k

* BIAS
xbias iref vdd 0 gm_bias
xmirror iref trim0 trim1 trim2 vbn_start vbn_stop vbp_reset vdd 0 starve_mirror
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

.control
* SETTLE COUNT AND STEPS
* settle is the count under test, and each run sets settle_cycles from it. Each step runs twice, stepped
* and held at its final code, and the held run is the reference. It keeps the stepped run's wait
* and conversions, because a reference converted right after the operating point differs from
* one after a long idle time by more than the settling error.
let settle = 80
let period = 20e-9
let trim_at = 20.35e-9
let early = trim_at + 0.2*settle*period
let late = trim_at + 0.9*settle*period
let target_lsb = 0.1
save v(vdd_source) v(vbn_start) v(start_line) v(stop_line) v(xarray.s62) v(xarray.p62)

let run = 0
while run < 4
  if run = 0
    alterparam code_from = 0
    alterparam code_to = 7
  end
  if run = 1
    alterparam code_from = 7
    alterparam code_to = 7
  end
  if run = 2
    alterparam code_from = 7
    alterparam code_to = 0
  end
  if run = 3
    alterparam code_from = 0
    alterparam code_to = 0
  end
  let launch = 20e-9 + (settle + 2)*period
  let tstop = launch + 16e-9
  alterparam settle_cycles = $&settle
  reset
  tran 20p $&tstop 0 1n

  * BIAS LINE
  let vhalf = v(vdd_source)[0]/2
  let before = trim_at - 1e-9
  let quiet_end = launch - period - 1e-9
  meas tran vbn_before$&run find v(vbn_start) at=$&before
  meas tran vbn_early$&run find v(vbn_start) at=$&early
  meas tran vbn_late$&run find v(vbn_start) at=$&late
  meas tran vbn_quiet$&run find v(vbn_start) at=$&quiet_end

  * LINE LENGTHS IN THE MEASURED CONVERSION
  * Tap 62, not 63: the last stop tap drives done's toggle, whose state the operating point sets
  * differently at each trim code, and its crossing moved by about 10 ps with that state.
  let taps_from = launch - 1e-9
  let taps_end = launch + 15.9e-9
  meas tran ts0_$&run when v(start_line)=$&vhalf rise=1 from=$&taps_from to=$&taps_end
  meas tran tp0_$&run when v(stop_line)=$&vhalf rise=1 from=$&taps_from to=$&taps_end
  meas tran ts62_$&run when v(xarray.s62)=$&vhalf rise=1 from=$&taps_from to=$&taps_end
  meas tran tp62_$&run when v(xarray.p62)=$&vhalf rise=1 from=$&taps_from to=$&taps_end

  * Each run leaves its measures in its own plot, so they are kept as variables.
  let value = (ts62_$&run - ts0_$&run) - (tp62_$&run - tp0_$&run)
  set span$&run = "$&value"
  let value = vbn_before$&run
  set before$&run = "$&value"
  let value = vbn_early$&run
  set early$&run = "$&value"
  let value = vbn_late$&run
  set late$&run = "$&value"
  let value = vbn_quiet$&run
  set quiet$&run = "$&value"
  let run = run + 1
end

* FIGURES
* The span to tap 62 is 62 LSB, the start line's length less the stop line's, so its relative error
* times 63 is the code error at full scale. The time constant comes from the residual
* against the held run between 20 % and 90 % of the wait, past the mirror's fast poles. The
* error is also given from the bias residual, as the whole step's error times the share of the
* step left just before the discarded conversion, whose own sag would otherwise count as step.
* The count that leaves target_lsb follows from the whole step and the time constant, with the
* first valid conversion two periods after the count.
let span_rise = $span0
let span_high = $span1
let span_fall = $span2
let span_low = $span3
let lsb_high_ps = span_high/62*1e12
let lsb_low_ps = span_low/62*1e12
let full_rise = 63*(span_low - span_high)/span_high
let full_fall = 63*(span_high - span_low)/span_low
let error_rise = 63*(span_rise - span_high)/span_high
let error_fall = 63*(span_fall - span_low)/span_low
let step_rise_mv = ($before1 - $before0)*1e3
let step_fall_mv = ($before3 - $before2)*1e3
let tau_rise = (late - early)/ln(($early0 - $early1)/($late0 - $late1))
let tau_fall = (late - early)/ln(($early2 - $early3)/($late2 - $late3))
let left_rise = ($quiet0 - $quiet1)/($before0 - $before1)
let left_fall = ($quiet2 - $quiet3)/($before2 - $before3)
let left_rise_pct = 100*left_rise
let left_fall_pct = 100*left_fall
let bias_error_rise = full_rise*left_rise
let bias_error_fall = full_fall*left_fall
let tau_rise_ns = tau_rise*1e9
let tau_fall_ns = tau_fall*1e9
let need_rise = tau_rise/period*ln(abs(full_rise)/target_lsb) - 2
let need_fall = tau_fall/period*ln(abs(full_fall)/target_lsb) - 2
let extrapolated_rise = settle + tau_rise/period*ln(abs(error_rise)/target_lsb)
let extrapolated_fall = settle + tau_fall/period*ln(abs(error_fall)/target_lsb)
echo "settle_cycles = $&settle"
echo "lsb_code7_ps = $&lsb_high_ps"
echo "lsb_code0_ps = $&lsb_low_ps"
echo "vbn_step_0to7_mv = $&step_rise_mv"
echo "vbn_step_7to0_mv = $&step_fall_mv"
echo "full_step_0to7_lsb = $&full_rise"
echo "full_step_7to0_lsb = $&full_fall"
echo "tau_0to7_ns = $&tau_rise_ns"
echo "tau_7to0_ns = $&tau_fall_ns"
echo "step_left_0to7_pct = $&left_rise_pct"
echo "step_left_7to0_pct = $&left_fall_pct"
echo "error_0to7_lsb = $&error_rise"
echo "error_7to0_lsb = $&error_fall"
echo "bias_error_0to7_lsb = $&bias_error_rise"
echo "bias_error_7to0_lsb = $&bias_error_fall"
echo "cycles_needed_0to7 = $&need_rise"
echo "cycles_needed_7to0 = $&need_fall"
echo "cycles_extrapolated_0to7 = $&extrapolated_rise"
echo "cycles_extrapolated_7to0 = $&extrapolated_fall"
.endc

.end
