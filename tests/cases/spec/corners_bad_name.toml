# ---------------------------------------------------------------------------
# corners_bad_name.toml - corner name holding a path separator
# ---------------------------------------------------------------------------

[[corner]]
name        = "tt/025C"
process     = "tt"
vdd         = 1.80
temperature = 25.0
kit_lib     = "none"
grid_from   = "tt_025C_1v80"
