Selkie-Vernier model characterisation: arbiter offsets by bisection on 63 separate copies

* model/characterise.py points these includes at the run's header and at the copies it writes:
* 63 arbiters with their column's wiring capacitance, each driven on d and ck by a restoring
* inverter of the delay stage from a ramp as slow as the starved node's fall in the array, and
* the initial state of every copy with q low. STOP_RAMP becomes the ck ramp in seconds.
.include HEADER
.include spice/tspc_arbiter.spice
.include benches/capture_loads.spice
.include COPIES

.option klu

vsupply vdd 0 {vdd}

.control
save v(vdd)
let k = 1
while k <= 63
  save v(s$&k) v(p$&k) v(q$&k)
  let k = k + 1
end

* TIMING
* Each run starts from the written state with q low (uic), because the operating point of 63
* arbiters with keepers needs slow gmin stepping. The d ramp starts at 0.5 ns and the ck ramp at
* 0.5 ns plus the copy's skew. q is read 1.5 ns later, so a copy near its offset has time to resolve.
let event = 0.5e-9
let read = 2e-9
let stop_ramp = STOP_RAMP

* BISECTION
* Each copy's skew (ck minus d at the driver inputs) is halved toward the edge where q turns from 0
* to 1, from +-160 ps in eleven runs. The copies start at skew 0, the first midpoint.
let lower = unitvec(63)*(-160e-12)
let upper = unitvec(63)*160e-12
let tested = unitvec(63)*0
let halving = 1
while halving <= 11
  if halving > 1
    let k = 0
    while k < 63
      let copy = k + 1
      let middle = (lower[k] + upper[k])/2
      let tested[k] = middle
      let ramp_from = event + middle
      let ramp_to = ramp_from + stop_ramp
      alter vck$&copy pwl = [ 0 $&supply $&ramp_from $&supply $&ramp_to 0 ]
      let k = k + 1
    end
  end
  tran 20p 2.05n uic
  let supply = v(vdd)[0]
  let vhalf = supply/2
  let k = 0
  while k < 63
    let copy = k + 1
    let index = halving*100 + copy
    meas tran q$&index find v(q$&copy) at=$&read
    if q$&index > vhalf
      let upper[k] = tested[k]
    else
      let lower[k] = tested[k]
    end
    let k = k + 1
  end
  let halving = halving + 1
end

* SKEW AT THE PINS
* The drivers add their own delays, so the last run's pin skew less its input skew turns the bracket
* into a skew between the arbiter's own inputs.
let k = 0
while k < 63
  let copy = k + 1
  meas tran d_at$&copy when v(s$&copy)=$&vhalf rise=1
  meas tran ck_at$&copy when v(p$&copy)=$&vhalf rise=1
  let low_ps = lower[k]*1e12
  let high_ps = upper[k]*1e12
  let driver_ps = (ck_at$&copy - d_at$&copy - tested[k])*1e12
  echo "arbiter_offset $&copy $&low_ps $&high_ps $&driver_ps"
  let k = k + 1
end
.endc

.end
