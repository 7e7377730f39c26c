Selkie-Vernier model characterisation: arbiter offsets by bisection on 63 separate copies

* model/characterise.py points these includes at the run's header and at the copies it writes:
* 63 arbiters with their column's wiring capacitance, each driven on d and ck by a restoring
* inverter of the delay stage from a ramp as slow as the starved node's fall in the array, and
* the initial state of every copy with q low. STOP_RAMP becomes the ck ramp in seconds and SUPPLY
* the corner's supply in volts.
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
let supply = SUPPLY

* BISECTION
* Each copy's skew (ck minus d at the driver inputs) is halved toward the edge where q turns from 0
* to 1, to 0.156 ps, the resolution of eleven halvings over +-160 ps. Every offset seen lies above
* zero, where that search's first run would put it, so the copies start from 0 to +160 ps and need
* ten runs, each with the same skews as that search. A copy that read 1 in all ten lies below zero,
* so its bracket becomes -160 to 0 ps, as in that search, and it goes on alone while every other
* copy keeps its last skew.
let bound = 160e-12
let resolution = 2*bound/2048
let first_runs = 10
let first_lower = 0
let lower = unitvec(63)*first_lower
let upper = unitvec(63)*bound
let tested = unitvec(63)*0
let lower_moved = unitvec(63)*0
let active = unitvec(63)
let halving = 1
while halving <= 21
  if halving = first_runs + 1
    let k = 0
    while k < 63
      let copy = k + 1
      if lower_moved[k] = 0
        let lower[k] = -bound
        let upper[k] = first_lower
        echo "note: arbiter $&copy offset lies below zero, searched down to -160 ps"
      end
      let k = k + 1
    end
  end
  let running = 0
  let k = 0
  while k < 63
    let active[k] = (upper[k] - lower[k]) gt 1.001*resolution
    let running = running + active[k]
    let k = k + 1
  end
  if running = 0
    break
  end
  let k = 0
  while k < 63
    if active[k] > 0
      let copy = k + 1
      let tested[k] = (lower[k] + upper[k])/2
      let ramp_from = event + tested[k]
      let ramp_to = ramp_from + stop_ramp
      alter vck$&copy pwl = [ 0 $&supply $&ramp_from $&supply $&ramp_to 0 ]
    end
    let k = k + 1
  end
  tran 20p 2.05n uic
  let vhalf = v(vdd)[0]/2
  let k = 0
  while k < 63
    if active[k] > 0
      let copy = k + 1
      let index = halving*100 + copy
      meas tran q$&index find v(q$&copy) at=$&read
      if q$&index > vhalf
        let upper[k] = tested[k]
      else
        let lower[k] = tested[k]
        let lower_moved[k] = 1
      end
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
