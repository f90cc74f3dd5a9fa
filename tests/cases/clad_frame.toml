include = "signoff/clad.limits.toml"
name = "clad-frame"

[library]
cells = ["clad_frame_4"]
layout = "build/frame/gds/{cell}.gds"
schematic = "tests/cases/{cell}.spice"
lef = ["build/frame/lef/{cell}.lef", "build/frame/lef/clad_site.lef"]
