Bias chain start-up from zero state

.include spice/vernier_array.spice
.include benches/typical_trim.spice

* KLU keeps the ramp with the extracted array as load inside the bench's time limit. The
* transient starts from zero state (uic), and the trapezoidal rule rang on the bias resistor's
* junction diodes in the first nanoseconds of the ramp at ss, -20 C and 1.89 V until the time step
* fell below its minimum; Gear's second order damps that and keeps the start-up.
.option klu method=gear

* SUPPLY
* The dc value feeds the operating point and the ramp feeds the transient.
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 1

* BIAS AND MIRROR
xbias iref_out vdd 0 gm_bias
vref iref_out iref_in 0
xmirror iref_in trim0 trim1 trim2 vbn_start vbn_stop vbp_reset vdd 0 starve_mirror

* ARRAY AS LOAD, BOTH LINES IDLE
* The array draws from its own branch so that its idle current stays out of the bias power. The
* operating point can leave the done flop half-way, which alone drew about 50 uA at ff_105C_1v89.
varray vdd array_supply 0
xarray line_low line_low vbn_start vbn_stop vbp_reset q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38
+ q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62
+ q63 done array_supply 0 vernier_array
rline line_low 0 50

* TYPICAL TRIM CODE
* the pins follow the ramping supply through their resistors
etrim0 trim0_source 0 vdd 0 {trim_bit0}
rtrim0 trim0_source trim0 1k
etrim1 trim1_source 0 vdd 0 {trim_bit1}
rtrim1 trim1_source trim1 1k
etrim2 trim2_source 0 vdd 0 {trim_bit2}
rtrim2 trim2_source trim2 1k

* REPLICA STARVING DEVICES
vstart vdd start_drain 0
xstart start_drain vbn_start 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
vstop vdd stop_drain 0
xstop stop_drain vbn_stop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The operating point must land on the running state even without the start-up device,
* so the nodeset places the beta multiplier there.
.nodeset v(xbias.xcore.pgate)={vdd-0.7} v(xbias.ngate)=0.75 v(xbias.xcore.kick)=0

.control
save vdd trim0 trim1 trim2 vref#branch vstart#branch vstop#branch vsupply#branch varray#branch

* FINAL VALUES
op
let iref_final = i(vref)
let istart_final = i(vstart)
let istop_final = i(vstop)
let bias_uw = 1e6 * v(vdd) * (i(vsupply) * -1 - i(vstart) - i(vstop) - i(varray))
set iref_op = "$&iref_final"
set istart_op = "$&istart_final"
set istop_op = "$&istop_final"
set bias_op = "$&bias_uw"

* HEADROOM
* Every mirror unit is its own instance, so each leg is walked by its count. Start-up devices, trim
* switches and the legs of trim bits that are off sit in triode by design and are left out.
let worst = 10
set tightest = none
foreach device xbias.xcore.xmp1 xbias.xcore.xmp2a xbias.xcore.xmp2b xbias.xcore.xmp2c xbias.xcore.xmp2d xbias.xcore.xmo1 xbias.xcore.xmo2 xmirror.xmpcascode xmirror.xmcmaster xmirror.xmcstart xmirror.xmcstop xmirror.xmpreset
  let margin = abs(@m.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
    set tightest = $device
  end
end
foreach device xbias.xcore.xmn1 xbias.xcore.xmn2 xmirror.xmnin1 xmirror.xmnin2 xmirror.xmnmaster xmirror.xmnreset1 xmirror.xmnreset2 xmirror.xmncascode xmirror.xmnstart xmirror.xmnstop
  let margin = abs(@m.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set tightest = $device
  end
end

* mirror units, leg by leg; a trim leg counts only while its bit is on
compose leg_units values 6 41 85 1 2 4
compose leg_on values 1 1 1 0 0 0
let bit = 0
while bit < 3
  if v(trim$&bit) > v(vdd)/2
    let leg_on[bit + 3] = 1
  end
  let bit = bit + 1
end
let leg = 0
foreach prefix xmirror.xmpmaster xmirror.xmpstart xmirror.xmpstop xmirror.xmptrim0_ xmirror.xmptrim1_ xmirror.xmptrim2_
  if leg_on[leg] > 0
    let unit = 1
    while unit <= leg_units[leg]
      set device = $prefix$&unit
      let margin = abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
      if margin < worst
        let worst = margin
        set tightest = $device
      end
      let unit = unit + 1
    end
  end
  let leg = leg + 1
end
let bit = 0
while bit < 3
  if leg_on[bit + 3] > 0
    set device = xmirror.xmctrim$&bit
    let margin = abs(@m.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if margin < worst
      let worst = margin
      set tightest = $device
    end
  end
  let bit = bit + 1
end
let headroom = 1000 * worst
set headroom_op = "$&headroom"
echo "least headroom in $tightest"

* RAMP FROM ZERO
tran 20n 20u uic
meas tran iref_12us find i(vref) at=12u
meas tran iref_20us find i(vref) at=20u
meas tran istart_12us find i(vstart) at=12u
meas tran istart_20us find i(vstart) at=20u
meas tran istop_12us find i(vstop) at=12u
meas tran istop_20us find i(vstop) at=20u

let errors = vector(6)
let errors[0] = abs(iref_12us / $iref_op - 1)
let errors[1] = abs(iref_20us / $iref_op - 1)
let errors[2] = abs(istart_12us / $istart_op - 1)
let errors[3] = abs(istart_20us / $istart_op - 1)
let errors[4] = abs(istop_12us / $istop_op - 1)
let errors[5] = abs(istop_20us / $istop_op - 1)
let settle = 100 * vecmax(errors)
let iref_ua = 1e6 * $iref_op
let istart_ua = 1e6 * $istart_op
let istop_ua = 1e6 * $istop_op
let headroom_mv = $headroom_op
let bias_power_uw = $bias_op

echo "settle_error_pct = $&settle"
echo "iref_ua = $&iref_ua"
echo "istart_ua = $&istart_ua"
echo "istop_ua = $&istop_ua"
echo "headroom_mv = $&headroom_mv"
echo "bias_power_uw = $&bias_power_uw"
.endc

.end
