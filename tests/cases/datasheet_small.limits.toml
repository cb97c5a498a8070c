# ----------------------------------------------------------------------------
# datasheet_small.limits.toml    limits for the datasheet row tests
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
name   = "delay_low"
figure = "line.delay_min_ps"
max    = 429
unit   = "ps"
about  = "Copy delay at the lowest code"

[[spec]]
name   = "delay_high"
figure = "line.delay_max_ps"
min    = 665
unit   = "ps"
about  = "Copy delay at the highest code"

[[spec]]
name   = "ratio_top"
figure = "line.fine_range_ratio"
min    = 0.85
max    = 1.15
about  = "Fine range, worst near the top"

[[spec]]
name   = "ratio_bottom"
figure = "line.fine_range_ratio_fall"
min    = 0.85
max    = 1.15
about  = "Fine range, worst near the bottom"

[[spec]]
name   = "delay_low_missed"
figure = "line.delay_min_fall_ps"
max    = 429
unit   = "ps"
about  = "Copy delay at the lowest code, falling"

[[spec]]
name   = "lock_above_missed"
figure = "line.lock533_steps_min"
min    = 9
unit   = "fine steps"
about  = "Lock above code 0"

[[spec]]
name      = "mismatch"
figure    = "match.slave_minus_master_ps"
min       = -25
max       = 25
unit      = "ps"
samples   = 30
statistic = "3sigma"
about     = "Slave against master, mismatch"

[[spec]]
name   = "settle"
figure = "model.settle_cycles"
max    = 150
unit   = "cycles"
about  = "Settling"

[[spec]]
name    = "dnl"
figure  = "line.fine_dnl_lsb"
max     = 0.5
unit    = "LSB"
stretch = true
about   = "DNL"

[[spec]]
name    = "power"
figure  = "loop.analog_power_mw"
stretch = true
corners = ["tt"]
unit    = "mW"
about   = "Analog power"

[[spec]]
name    = "logic_cases"
figure  = "logic.failures"
max     = 0
corners = ["tt"]
about   = "Failed logic cases"
