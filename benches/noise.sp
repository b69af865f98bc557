odenic noise: open-circuit noise voltage of the IP at its pad

.param vpad = 1.3
.param refoffset = 0
.include "$ROOT/cells/odenic.spice"

* port
vport pin 0 dc {vpad} ac 1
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

* impedances at 100 MHz
ac lin 1 100meg 100meg
let omega = 2 * pi * frequency
let y_load = 1 / (503.77 + j(omega * 120n))
let y_ip = -i(vport) / v(pad) - y_load
let y_environment = 1 / 50 + y_load
let open_gain = abs(1 + y_environment / y_ip)

* noise at the loaded pad, referred to the open pad
noise v(pad) vport lin 1 100meg 100meg
let vn_100m_nv = onoise_spectrum * ac1.open_gain * 1e9
print vn_100m_nv
.endc
.end
