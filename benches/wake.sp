odenic wake: power-down and wake-up from EN at a steady supply

.include "$ROOT/benches/enable_cycle.sp"
.end
