odenic weights: inductance added per picofarad at each node of the core, at 100 MHz

.include "$ROOT/benches/environment.sp"
.param probe = 10f

* port
vport pin 0 dc {vpad} ac 1

* probe capacitors to ground, switched in one at a time
cprobe_l xdut.xcore.l 0 1e-21
cprobe_x xdut.x 0 1e-21
cprobe_pad pad 0 1e-21
cprobe_n2 xdut.xcore.n2 0 1e-21
cprobe_ret xdut.xcore.ret 0 1e-21
cprobe_s1 xdut.xcore.s1 0 1e-21
cprobe_s1r xdut.xcore.s1r 0 1e-21
cprobe_t xdut.xcore.t 0 1e-21
cprobe_ts xdut.xcore.ts 0 1e-21
cprobe_n1 xdut.xcore.n1 0 1e-21
cprobe_n1r xdut.xcore.n1r 0 1e-21
cprobe_vbp xdut.vbp 0 1e-21
cprobe_reff xdut.reff 0 1e-21

* probe capacitors between nodes
cprobe_x_l xdut.x xdut.xcore.l 1e-21
cprobe_l_n2 xdut.xcore.l xdut.xcore.n2 1e-21
cprobe_l_ret xdut.xcore.l xdut.xcore.ret 1e-21
cprobe_l_s1 xdut.xcore.l xdut.xcore.s1 1e-21
cprobe_x_n2 xdut.x xdut.xcore.n2 1e-21
cprobe_x_s1 xdut.x xdut.xcore.s1 1e-21
cprobe_x_ret xdut.x xdut.xcore.ret 1e-21
cprobe_n2_ret xdut.xcore.n2 xdut.xcore.ret 1e-21
cprobe_s1_s1r xdut.xcore.s1 xdut.xcore.s1r 1e-21
cprobe_s1r_ret xdut.xcore.s1r xdut.xcore.ret 1e-21
cprobe_l_vbp xdut.xcore.l xdut.vbp 1e-21
cprobe_x_reff xdut.x xdut.reff 1e-21
cprobe_x_n1 xdut.x xdut.xcore.n1 1e-21
cprobe_l_n1 xdut.xcore.l xdut.xcore.n1 1e-21
cprobe_ret_n1r xdut.xcore.ret xdut.xcore.n1r 1e-21
cprobe_n1_n1r xdut.xcore.n1 xdut.xcore.n1r 1e-21
cprobe_s1_n1 xdut.xcore.s1 xdut.xcore.n1 1e-21
cprobe_s1r_n1r xdut.xcore.s1r xdut.xcore.n1r 1e-21
.csparam probe = {probe}

.control
set num_threads=1
op
ac lin 1 100meg 100meg
let omega = 2 * pi * frequency
let y_load = 1 / (load_series_resistance + j(omega * load_inductance))
let l_base = real(imag(1 / (-i(vport) / v(pad) - y_load)) / omega)
let l_100m_nh = l_base * 1e9
print l_100m_nh
foreach node l x pad n2 ret s1 s1r t ts n1 n1r vbp reff x_l l_n2 l_ret l_s1 x_n2 x_s1 x_ret n2_ret s1_s1r s1r_ret l_vbp x_reff x_n1 l_n1 ret_n1r n1_n1r s1_n1 s1r_n1r
  alter cprobe_$node = $&probe
  ac lin 1 100meg 100meg
  let omega = 2 * pi * frequency
  let y_load = 1 / (load_series_resistance + j(omega * load_inductance))
  let l_probe = real(imag(1 / (-i(vport) / v(pad) - y_load)) / omega)
  let weight_{$node}_nh_per_pf = (l_probe - ac1.l_base) / probe * 1e-3
  print weight_{$node}_nh_per_pf
  alter cprobe_$node = 1e-21
end
.endc
.end
