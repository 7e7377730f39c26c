Selkie-Vernier lasting droop recovery at half the time step

.include spice/selkie_vernier.spice
.include benches/capture_loads.spice
.include benches/typical_trim.spice

.option klu
.csparam max_step = 5p
.include benches/droop_recovery.spice

.end
