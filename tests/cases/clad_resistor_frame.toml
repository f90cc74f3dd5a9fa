include = "signoff/clad.limits.toml"
name = "clad-resistor-frame"

[library]
cells = ["clad_resistor_frame_14"]
layout = "build/resistor_frame/gds/{cell}.gds"
schematic = "tests/cases/{cell}.spice"
lef = ["build/resistor_frame/lef/{cell}.lef", "build/resistor_frame/lef/clad_site.lef"]

[[cell]]
name = "clad_resistor_frame_14"
ports = "A Y VDD VSS"
