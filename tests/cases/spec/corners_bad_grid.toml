# ---------------------------------------------------------------------------
# corners_bad_grid.toml - corner whose grid Liberty is not shipped
# ---------------------------------------------------------------------------

[[corner]]
name        = "ff_125C_1v98"
process     = "ff"
vdd         = 1.98
temperature = 125.0
kit_lib     = "none"
grid_from   = "ff_125C_1v98"
