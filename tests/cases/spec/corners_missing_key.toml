# ---------------------------------------------------------------------------
# corners_missing_key.toml - corner without vdd
# ---------------------------------------------------------------------------

[[corner]]
name        = "tt_025C_1v80"
process     = "tt"
temperature = 25.0
kit_lib     = "tt_025C_1v80"
grid_from   = "tt_025C_1v80"
