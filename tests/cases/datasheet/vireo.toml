include = "signoff/vireo.limits.toml"

[library]
cells = ["pcd_buf"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
lef = ["lef/{cell}.lef"]
verilog = "verilog/{cell}.v"

[[cell]]
name = "pcd_buf"
legal = "(CLK ^ CLKB) & ((CLK & (A ^ A_N)) | (!CLK & !A & !A_N))"
levels = {Y = [0.48, "vdd - 0.03"], Y_N = [0.45, "vdd - 0.05"]}

[[spec]]
name = "pcd_buf_chain_depth"
figure = "chain_pcd.depth"
min = 7
at = {freq = [1e6, 5e6, 50e6, 200e6]}

[[spec]]
name = "pcd_buf_chain_high0"
figure = "chain_pcd.high0"
max = 0.48
unit = "V"
at = {freq = [1e6, 5e6, 50e6, 200e6]}

[[spec]]
name = "pcd_buf_chain_drop1"
figure = "chain_pcd.drop1"
max = 0.03
unit = "V"
at = {freq = [1e6, 5e6, 50e6, 200e6]}

[[spec]]
name = "pcd_buf_chain_mismatch_depth"
figure = "chain_pcd4.depth"
min = 4
samples = 30
corners = ["typ_1p20V_25C", "slow_1p08V_125C"]
at = {freq = [1e6, 5e6, 50e6, 200e6]}
