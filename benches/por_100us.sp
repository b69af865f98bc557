odenic por_100us: supply current settling after a 100 us power-on ramp

.include "$ROOT/benches/power_on.sp"
.param tramp = 100u
.end
