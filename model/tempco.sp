Selkie-Vernier LSB tempco: the schematic array on its bias at -20, 27 and 105 C

* model/run_deck.py points HEADER and NETLIST at the run's files. The bench takes the conditioners,
* bias and mirror from the run's cells and the array from its schematic, which the configuration
* would otherwise replace with the extracted array.
.include HEADER
.include NETLIST
.include spice/vernier_array.spice
.include benches/capture_loads.spice
.include benches/typical_trim.spice

.option klu

* TIMING
* As in the array bench: conversion 0 brings the lines and their bias to their used state, and
* conversion 1, beyond full scale, is measured.
.param period = 20n
.param half = 10n
.param edge = 50p
.param launch0 = 2n
.param interval = 2600p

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

.control
save v(vdd_source) v(start_line) v(stop_line) v(xarray.s63) v(xarray.p63)

* THREE TEMPERATURES
* The corner's header sets 27 C; each run sets its own. LSB = t1 - t2 over the 63 stages.
let lsb = vector(3)
let index = 0
foreach celsius -20 27 105
  option temp=$celsius
  tran 20p 33.5n
  let vhalf = v(vdd_source)[0]/2
  meas tran ts0_$&index when v(start_line)=$&vhalf rise=1 from=21e-9 to=33.5e-9
  meas tran tp0_$&index when v(stop_line)=$&vhalf rise=1 from=21e-9 to=33.5e-9
  meas tran ts63_$&index when v(xarray.s63)=$&vhalf rise=1 from=21e-9 to=33.5e-9
  meas tran tp63_$&index when v(xarray.p63)=$&vhalf rise=1 from=21e-9 to=33.5e-9
  let lsb[index] = ((ts63_$&index - ts0_$&index) - (tp63_$&index - tp0_$&index))/63*1e12
  let index = index + 1
end

let cold = lsb[0]
let typical = lsb[1]
let hot = lsb[2]
let spread = (vecmax(lsb) - vecmin(lsb))/typical*100
echo "figure lsb_m20c_ps = $&cold"
echo "figure lsb_27c_ps = $&typical"
echo "figure lsb_105c_ps = $&hot"
echo "figure lsb_spread_pct = $&spread"
.endc

.end
