# ---------------------------------------------------------------------------
# corners_unknown_top_key.toml - corner set with an unknown top-level key
# ---------------------------------------------------------------------------
corners = 1

[[corner]]
name        = "tt_025C_1v80"
process     = "tt"
vdd         = 1.80
temperature = 25.0
kit_lib     = "tt_025C_1v80"
grid_from   = "tt_025C_1v80"
