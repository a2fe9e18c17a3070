# ---------------------------------------------------------------------------
# corners_unknown_key.toml - corner with a misspelt key
# ---------------------------------------------------------------------------

[[corner]]
name        = "tt_025C_1v80"
process     = "tt"
vdd         = 1.80
temperature = 25.0
kit_lib     = "tt_025C_1v80"
grid_from   = "tt_025C_1v80"
voltage     = 1.80
