include = "signoff/odenic.limits.toml"

[library]
cells = ["odenic_core", "odenic_bias"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "odenic_core"
layout = "build/gds/odenic_core.gds"
extracted = "build/extracted/odenic_core_kit_gate.spice"

[[spec]]
name = "l_100m_vpad"
figure = "zin.l_100m_nh"
min = -75
max = -25
unit = "nH"
at = {vpad = [1.17, 1.43]}

[[spec]]
name = "supply_flat"
figure = "supply.supply_dev_pct"
max = 1
unit = "%"
corners = ["ff_hot"]
at = {vpad = [1.17, 1.43]}

[[spec]]
name = "l_100m_ref_offset"
figure = "zin.l_100m_nh"
min = -75
max = -25
unit = "nH"
corners = ["ss_cold"]
at = {refoffset = [-0.02, 0.02]}
