Selkie-Vernier lasting droop recovery: mid-scale code across a recovery edge while the lines run

.include spice/selkie_vernier.spice
.include benches/capture_loads.spice
.include benches/typical_trim.spice

.option klu
.csparam max_step = 10p
.include benches/droop_recovery.spice

.end
