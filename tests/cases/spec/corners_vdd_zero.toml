# ---------------------------------------------------------------------------
# corners_vdd_zero.toml - corner with vdd just past its limit
# ---------------------------------------------------------------------------

[[corner]]
name        = "tt_025C_0v00"
process     = "tt"
vdd         = 0.0
temperature = 25.0
kit_lib     = "none"
grid_from   = "tt_025C_1v80"
