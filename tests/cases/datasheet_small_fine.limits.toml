# ----------------------------------------------------------------------------
# datasheet_small_fine.limits.toml    drawn-line limits for the row tests
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[spec]]
name   = "drawn_ratio"
figure = "fine.range_ratio"
min    = 0.85
max    = 1.15
about  = "Fine range of the drawn line"
