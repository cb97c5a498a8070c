# ----------------------------------------------------------------------------
# datasheet_small_lanes.limits.toml    lanes limits for the row tests
# ----------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[spec]]
name   = "lane_step"
figure = "lanes.offset_step_error_lsb"
max    = 1.0
unit   = "LSB"
about  = "Offset step error"

[[spec]]
name    = "lane_power"
figure  = "lanes.lane_power_mw"
max     = 0.6
corners = ["tt"]
unit    = "mW"
about   = "Power of one lane"
