odenic wake_bias: power-down and wake-up from EN at a steady supply, with the bias drawn

.include "$ROOT/build/extracted/odenic_core_kit_gate.spice"
.include "$ROOT/build/extracted/odenic_inbias_kit_gate.spice"
.include "$ROOT/build/extracted/odenic_pd_kit_gate.spice"
.include "$ROOT/benches/enable_cycle.sp"
.end
