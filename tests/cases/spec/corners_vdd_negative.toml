# ---------------------------------------------------------------------------
# corners_vdd_negative.toml - corner with a negative vdd
# ---------------------------------------------------------------------------

[[corner]]
name        = "tt_025C_n1v80"
process     = "tt"
vdd         = -1.80
temperature = 25.0
kit_lib     = "none"
grid_from   = "tt_025C_1v80"
