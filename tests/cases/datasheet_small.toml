# ----------------------------------------------------------------------------
# datasheet_small.toml    configuration for the datasheet row tests
# ----------------------------------------------------------------------------

include = "tests/cases/datasheet_small.limits.toml"

[library]
cells     = ["coarse_line", "fine_line", "ck_rx"]
schematic = "spice/{cell}.spice"

[[cell]]
name   = "fine_line"
layout = "build/gds/fine_line.gds"

[[bench]]
name    = "line"
command = "true"
cell    = ["coarse_line", "fine_line"]

[[bench]]
name    = "match"
command = "true"
cell    = ["coarse_line", "fine_line"]

[[bench]]
name    = "loop"
command = "true"
cell    = ["coarse_line", "fine_line"]

[[bench]]
name = "ck_rx"
deck = "benches/blocks/ck_rx.sp"

[[spec]]
name   = "skew"
figure = "ck_rx.skew_ps"
min    = -3
max    = 3
unit   = "ps"
about  = "Receiver skew"
