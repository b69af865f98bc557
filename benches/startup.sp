odenic startup: current of the bias's kick devices against its reference current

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
op

* kick devices MSU (vp into vcn) and MSUP (vcp to VSS) against the loop current in M1
let i_kick = abs(@n.xdut.xbias.xmsu.nsg13_hv_nmos[ids]) + abs(@n.xdut.xbias.xmsup.nsg13_hv_nmos[ids])
let i_ref_ua = abs(@n.xdut.xbias.xm1.nsg13_hv_nmos[ids]) * 1e6
let kick_pct = i_kick / (i_ref_ua * 1e-6) * 100
let v_sx_mv = v(xdut.xbias.sx) * 1e3
print i_ref_ua kick_pct v_sx_mv
.endc
.end
