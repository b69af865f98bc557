* Keep each value below a plain number, because odenic/zin.py and odenic/model_bench.py read them.
.param vpad = 1.3
.param refoffset = 0
.param rsource = 50
.param load_inductance = 120n
* the inductor's Q of 20 at 100 MHz as a series resistance
.param load_q_resistance = 3.77
.param load_resistance = 500
.param en_resistance = 1k
.param en_edge = 1n
.param start_vn = 0.85
.param start_vp_below_vdd = 1.1

* A deck that sets tramp ramps VDD and REF from zero, and one that sets en_rise takes EN low
* from en_fall to en_rise, or starts with EN low and takes it high at en_rise where en_fall
* is zero. Set them after including this file, because the last .param wins.
.param tramp = 0
.param en_fall = 0
.param en_rise = 0
.param tpad = {tramp * 2 * vpad / vdd}

.csparam load_inductance = {load_inductance}
.csparam load_series_resistance = {load_resistance + load_q_resistance}
.csparam rsource = {rsource}

.include "$ROOT/cells/odenic.spice"

* port
rport pin pad {rsource} noisy=0

* reference load
lload pad load_q {load_inductance}
rq load_q load_r {load_q_resistance} noisy=0
rload load_r 0 {load_resistance} noisy=0

* pad bias rail and supply
* The rail reaches its level while VDD passes twice that level, so the pad is never driven
* while VDD is off.
.if (tramp > 0)
vref ref 0 dc {vpad + refoffset} pwl(0 0 {tpad} {vpad + refoffset})
vvdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
.else
vref ref 0 {vpad + refoffset}
vvdd vdd 0 {vdd}
.endif

* enable
.if (en_fall > 0)
ven en_drive 0 dc {ven} pwl(0 {ven} {en_fall} {ven} {en_fall + en_edge} 0 {en_rise} 0 {en_rise + en_edge} {ven})
.elseif (en_rise > 0)
ven en_drive 0 dc {ven} pwl(0 0 {en_rise} 0 {en_rise + en_edge} {ven})
.else
ven en_drive 0 {ven}
.endif
ren en_drive en {en_resistance} noisy=0

xdut pad ref en vdd 0 odenic

* the operating point starts from a running bias, so a dead bias cannot pass as final
.nodeset v(xdut.xbias.vn)={start_vn} v(xdut.xbias.vp)={vdd - start_vp_below_vdd}
