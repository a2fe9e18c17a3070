# ---------------------------------------------------------------------------
# corners_grid_none.toml - corner without a grid Liberty
# ---------------------------------------------------------------------------

[[corner]]
name        = "ff_125C_1v98"
process     = "ff"
vdd         = 1.98
temperature = 125.0
kit_lib     = "none"
grid_from   = "none"
