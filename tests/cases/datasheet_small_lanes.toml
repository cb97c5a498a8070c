# ----------------------------------------------------------------------------
# datasheet_small_lanes.toml    lanes configuration for the row tests
# ----------------------------------------------------------------------------

include = "tests/cases/datasheet_small_lanes.limits.toml"

[library]
cells     = ["fine_line"]
schematic = "spice/{cell}.spice"

[[cell]]
name   = "fine_line"
layout = "build/gds/fine_line.gds"

[[bench]]
name    = "lanes"
command = "true"
cell    = ["fine_line"]
