odenic zin: impedance at the pad in the reference environment

.include "$ROOT/benches/impedance.sp"
.end
