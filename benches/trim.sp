Selkie-Vernier LSB at each trim code

.include spice/vernier_array.spice
.include benches/typical_trim.spice
.include benches/column_slice.spice

vsupply supply 0 {vdd}
xbias vbn_start vbn_stop vbp_reset supply 0 bias_chain
xslice supply 0 vbn_start vbn_stop vbp_reset column_slice level={vdd}

.control
save v(xslice.s2) v(xslice.s4) v(xslice.p2) v(xslice.p4) v(supply)
let target = 24
let best_error = 1e3
let best_code = -1
let code = 0
while code <= 7
  alterparam trim_code = $&code
  reset
  tran 1p 2.5n
  let vhalf = v(supply)[0]/2
  meas tran start_span$&code trig v(xslice.s2) val=$&vhalf rise=1 targ v(xslice.s4) val=$&vhalf rise=1
  meas tran stop_span$&code trig v(xslice.p2) val=$&vhalf rise=1 targ v(xslice.p4) val=$&vhalf rise=1
  let lsb = (start_span$&code - stop_span$&code)/2*1e12
  echo "lsb_code$&code = $&lsb"
  if abs(lsb - target) < best_error
    let best_error = abs(lsb - target)
    let best_code = code
  end
  let code = code + 1
end
echo "typical_code = $&best_code"
.endc

.end
