# ---------------------------------------------------------------------------
# corners_vdd_small.toml - corner with a small positive vdd
# ---------------------------------------------------------------------------

[[corner]]
name        = "tt_025C_0v01"
process     = "tt"
vdd         = 0.01
temperature = 25.0
kit_lib     = "none"
grid_from   = "tt_025C_1v80"
