include = "signoff/demo.limits.toml"

[library]
cells = ["core", "bias"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "core"
layout = "build/gds/core.gds"

[[bench]]
name = "convert"
deck = "benches/convert.sp"

[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[bench]]
name = "logic"
command = "make -s logic"
no_corners = "a logic simulation"

[[cell]]
name = "sky130_fd_sc_hd__buf_1"
parasitics = "c"
schematic = ""

[[bench]]
name = "buffers"
deck = "benches/buffers.sp"
