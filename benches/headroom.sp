odenic headroom: drain-source margin over saturation of each device that must stay saturated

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

* devices that must be saturated, by block and type
set core_nmos = ( m1 m1r )
set core_lv_nmos = ( mt )
set core_pmos = ( m2 m2c md )
set bias_nmos = ( m1 m1c m2 m2c mbp mnr mnrc )
set bias_lv_nmos = ( )
set bias_pmos = ( m3 m3c m4 m4c mbn m5 m5c mpr )

op

* Read vds and vdss from the PSP device inside each kit subcircuit (n.<instance>.nsg13_hv_nmos,
* nsg13_lv_nmos or nsg13_hv_pmos) and take magnitudes, so that the margin in mV has one sign convention for both types.
foreach device $core_nmos
  let margin_core_{$device}_mv = (abs(@n.xdut.xcore.x{$device}.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.x{$device}.nsg13_hv_nmos[vdss])) * 1e3
  print margin_core_{$device}_mv
end
foreach device $core_lv_nmos
  let margin_core_{$device}_mv = (abs(@n.xdut.xcore.x{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.x{$device}.nsg13_lv_nmos[vdss])) * 1e3
  print margin_core_{$device}_mv
end
foreach device $core_pmos
  let margin_core_{$device}_mv = (abs(@n.xdut.xcore.x{$device}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.x{$device}.nsg13_hv_pmos[vdss])) * 1e3
  print margin_core_{$device}_mv
end
foreach device $bias_nmos
  let margin_bias_{$device}_mv = (abs(@n.xdut.xbias.x{$device}.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbias.x{$device}.nsg13_hv_nmos[vdss])) * 1e3
  print margin_bias_{$device}_mv
end
foreach device $bias_lv_nmos
  let margin_bias_{$device}_mv = (abs(@n.xdut.xbias.x{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.x{$device}.nsg13_lv_nmos[vdss])) * 1e3
  print margin_bias_{$device}_mv
end
foreach device $bias_pmos
  let margin_bias_{$device}_mv = (abs(@n.xdut.xbias.x{$device}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbias.x{$device}.nsg13_hv_pmos[vdss])) * 1e3
  print margin_bias_{$device}_mv
end
.endc
.end
