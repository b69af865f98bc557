include = "signoff/odenic_core.limits.toml"

[library]
cells = ["odenic_core"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "odenic_core"
extracted = "build/extracted/odenic_core_kit_gate.spice"
