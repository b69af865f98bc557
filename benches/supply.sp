odenic supply: whole supply current against VDD from 3.0 to 3.6 V

.param vpad = 1.2
.include "$ROOT/cells/odenic.spice"

* port
vport pin 0 dc {vpad}
rport pin pad 50 noisy=0

* reference load
lload pad load_q 120n
rq load_q load_r 3.77 noisy=0
rload load_r 0 500 noisy=0

* supply and enable
vvdd vdd 0 {vdd}
ven en_drive 0 {ven}
ren en_drive en 1k noisy=0

xdut pad en vdd 0 odenic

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
let supply_change_pct = (i_360_ma - i_307_ma) / i_360_ma * 100
print i_307_ma i_360_ma supply_change_pct
.endc
.end
