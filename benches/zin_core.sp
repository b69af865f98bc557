odenic zin: impedance at the pad in the reference environment

.param vpad = 1.3
.param refoffset = 0
.include "$ROOT/build/netlist/odenic_inbias.spice"
.include "$ROOT/build/netlist/odenic_pd.spice"
.include "$ROOT/build/netlist/odenic_bias.spice"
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
ac dec 40 10meg 1g
let zpad = v(pad)/(-i(vport))
let s11 = (zpad - 50)/(zpad + 50)
echo "! odenic pad S11 from benches/zin.sp, port 50 ohm, reference load included" > zin.s1p
echo "# Hz S RI R 50" >> zin.s1p
set appendwrite
set wr_singlescale
option numdgt=12
wrdata zin.s1p s11
.endc
.end
