# ----------------------------------------------------------------------------
# datasheet_small_fine.toml    drawn-line configuration for the row tests
# ----------------------------------------------------------------------------

include = "tests/cases/datasheet_small_fine.limits.toml"

[library]
cells     = ["fine_line"]
schematic = "spice/{cell}.spice"
layout    = "build/gds/{cell}.gds"

[[bench]]
name    = "fine"
command = "true"
cell    = "fine_line"
