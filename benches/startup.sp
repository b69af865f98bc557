odenic startup: current of the bias's kick devices against its reference current

.include "$ROOT/benches/environment.sp"

* port
vport pin 0 dc {vpad}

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
