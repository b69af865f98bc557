odenic headroom: drain-source margin over saturation of each device that must stay saturated

.include "$ROOT/benches/environment.sp"

* port
vport pin 0 dc {vpad}

.control
set num_threads=1

* devices that must be saturated, by block and type
set core_nmos = ( m1 m1r m1c m1rc )
set core_lv_nmos = ( mt )
set core_pmos = ( m2 m2c md )
set bias_nmos = ( m1 m1c m2 m2c mbp mnr mvf )
set bias_lv_nmos = ( )
set bias_pmos = ( m3 m3c m4 m4c mbn m5 m5c mpr mvu mvuc mvpm mvpmc mvpo mvpoc mvpr mvprc mnf mbf )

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
