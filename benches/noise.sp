odenic noise: open-circuit noise voltage of the IP at its pad

.include "$ROOT/benches/environment.sp"

* port
vport pin 0 dc {vpad} ac 1

.control
set num_threads=1
op

* impedances at 100 MHz
ac lin 1 100meg 100meg
let omega = 2 * pi * frequency
let y_load = 1 / (load_series_resistance + j(omega * load_inductance))
let y_ip = -i(vport) / v(pad) - y_load
let y_environment = 1 / rsource + y_load
let open_gain = abs(1 + y_environment / y_ip)

* noise at the loaded pad, referred to the open pad
noise v(pad) vport lin 1 100meg 100meg
let vn_100m_nv = onoise_spectrum * ac1.open_gain * 1e9
print vn_100m_nv
.endc
.end
