odenic supply: whole supply current against VDD from 3.0 to 3.6 V

.include "$ROOT/benches/environment.sp"

* port
vport pin 0 dc {vpad}

.control
set num_threads=1
* The sweep runs down from the top of the range, because at 2.9 V at ss_cold the operating point
* does not always converge from the running bias's nodeset.
dc vvdd 3.7 2.9 -0.01
let supply = -i(vvdd)
meas dc supply_307 find supply at=3.07
meas dc supply_360 find supply at=3.6
let i_307_ma = supply_307 * 1e3
let i_360_ma = supply_360 * 1e3

* largest deviation from the 3.6 V value over 3.07 to 3.6 V
* The sweep's points carry rounding error, so the range is widened by 1 uV to keep both ends.
let in_range = (v(vdd) ge 3.07 - 1e-6) * (v(vdd) le 3.6 + 1e-6)
let deviation = abs(supply - supply_360) * in_range
let supply_dev_pct = vecmax(deviation) / supply_360 * 100
print i_307_ma i_360_ma supply_dev_pct
.endc
.end
