Selkie-Vernier stage delays and their supply sensitivity

.include spice/vernier_array.spice
.include benches/typical_trim.spice
.include benches/column_slice.spice

* THREE SUPPLIES, ONE BIAS
* The slices at vdd - 45 mV and vdd + 45 mV share the bias of the nominal one, as the stages do in a
* droop, where the decoupled vbn lines hold their currents.
.param step = 0.045
vnominal supply_nominal 0 {vdd}
vlow supply_low 0 {vdd-step}
vhigh supply_high 0 {vdd+step}
xbias vbn_start vbn_stop vbp_reset supply_nominal 0 bias_chain
xnominal supply_nominal 0 vbn_start vbn_stop vbp_reset column_slice level={vdd}
xlow supply_low 0 vbn_start vbn_stop vbp_reset column_slice level={vdd-step}
xhigh supply_high 0 vbn_start vbn_stop vbp_reset column_slice level={vdd+step}

.save v(xnominal.s2) v(xnominal.s4) v(xnominal.p2) v(xnominal.p4)
.save v(xlow.s2) v(xlow.s4) v(xlow.p2) v(xlow.p4)
.save v(xhigh.s2) v(xhigh.s4) v(xhigh.p2) v(xhigh.p4)
.tran 1p 2.5n

* DELAYS OVER TWO STAGES
.meas tran start_span trig v(xnominal.s2) val={vdd/2} rise=1 targ v(xnominal.s4) val={vdd/2} rise=1
.meas tran stop_span trig v(xnominal.p2) val={vdd/2} rise=1 targ v(xnominal.p4) val={vdd/2} rise=1
.meas tran start_span_low trig v(xlow.s2) val={(vdd-step)/2} rise=1 targ v(xlow.s4) val={(vdd-step)/2} rise=1
.meas tran stop_span_low trig v(xlow.p2) val={(vdd-step)/2} rise=1 targ v(xlow.p4) val={(vdd-step)/2} rise=1
.meas tran start_span_high trig v(xhigh.s2) val={(vdd+step)/2} rise=1 targ v(xhigh.s4) val={(vdd+step)/2} rise=1
.meas tran stop_span_high trig v(xhigh.p2) val={(vdd+step)/2} rise=1 targ v(xhigh.p4) val={(vdd+step)/2} rise=1

* FIGURES
.meas tran t1_ps param='start_span/2*1e12'
.meas tran t2_ps param='stop_span/2*1e12'
.meas tran lsb_ps param='(start_span-stop_span)/2*1e12'
.meas tran supply_sensitivity param='((start_span_high-stop_span_high)-(start_span_low-stop_span_low))/(start_span-stop_span)/(2*step/vdd)'

.end
