odenic supply: whole supply current against VDD from 3.0 to 3.6 V

.param vpad = 1.3
.param refoffset = 0
.include "$ROOT/cells/odenic.spice"

* port
vport pin 0 dc {vpad}
rport pin pad 50 noisy=0

* reference load
lload pad load_q 120n
rq load_q load_r 3.77 noisy=0
rload load_r 0 500 noisy=0

* pad bias rail
vref ref 0 {vpad + refoffset}

* supply and enable
vvdd vdd 0 {vdd}
ven en_drive 0 {ven}
ren en_drive en 1k noisy=0

xdut pad ref en vdd 0 odenic

* the operating point starts from a running bias, so a dead bias cannot pass as final
.nodeset v(xdut.xbias.vn)=0.85 v(xdut.xbias.vp)={vdd - 1.1}

.control
set num_threads=1
dc vvdd 2.9 3.7 0.01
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
