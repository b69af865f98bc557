odenic wake_long_off: wake-up from EN after a long power-down, from the power-down operating point

.include "$ROOT/benches/enable_cycle.sp"
* EN starts low, so the transient starts from the operating point that a long power-down leaves
.param en_fall = 0
.param en_rise = 300n

* At -40 C the off devices leak less than the 1 pA that the default gmin draws at 1 V, so gmin
* is lowered to let the devices, and not the simulator, set the level of a node that only
* leakage holds. The power-down operating point then needs more Newton iterations than the
* default 100.
.options gmin=1e-15 itl1=5000
.end
