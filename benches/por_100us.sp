odenic por_100us: supply current settling after a 100 us power-on ramp

.param vpad = 1.3
.param tramp = 100u
.param tcross = {tramp * 3.0 / vdd}
.param tpad = {tramp * 2 * vpad / vdd}
.param tstop = {max(tcross + 4u, tramp + 2u)}
.csparam tcross = {tcross}
.csparam tstop = {tstop}
.include "$ROOT/cells/odenic.spice"

* port follows the supply and is at its level before VDD reaches 3.0 V
vport pin 0 dc {vpad} pwl(0 0 {tpad} {vpad})
rport pin pad 50 noisy=0

* reference load
lload pad load_q 120n
rq load_q load_r 3.77 noisy=0
rload load_r 0 500 noisy=0

* pad bias rail, the same source as the port's dc level
vref ref 0 dc {vpad} pwl(0 0 {tpad} {vpad})

* supply ramp with EN held high
vvdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
ven en_drive 0 {ven}
ren en_drive en 1k noisy=0

xdut pad ref en vdd 0 odenic

* the operating point starts from a running bias, so a dead bias cannot pass as final
.nodeset v(xdut.xbias.vn)=0.85 v(xdut.xbias.vp)={vdd - 1.1}

.options method=gear
.save v(pad) i(vvdd)

.control
set num_threads=1

* final state with the bias running
op

tran 1n $&tstop 0 2n
let supply_final = -op1.i(vvdd)
let t0 = tcross
let t_end = tstop
let supply = -i(vvdd)
let band = abs(supply_final) * 0.02
let error = abs(supply - supply_final)
let outside = (error gt band) * (time ge t0)
let settle_us = (vecmax(time * outside) - t0) * 1e6
if settle_us lt 0
  let settle_us = 0
end
let in_tail = time ge (t_end - 200n)
if vecmax(error * in_tail) gt (band / 2)
  let settle_us = (t_end - t0) * 1e6
end
print settle_us
.endc
.end
