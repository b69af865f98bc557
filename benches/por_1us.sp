odenic por_1us: supply current settling after a 1 us power-on ramp

.include "$ROOT/benches/power_on.sp"
.param tramp = 1u
.end
