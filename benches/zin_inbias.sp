odenic zin: impedance at the pad in the reference environment

.include "$ROOT/build/extracted/odenic_core_kit_gate.spice"
.include "$ROOT/build/extracted/odenic_pd_kit_gate.spice"
.include "$ROOT/build/extracted/odenic_bias_kit_gate.spice"
.include "$ROOT/benches/impedance.sp"
.end
