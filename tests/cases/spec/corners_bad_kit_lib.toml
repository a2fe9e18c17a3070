# ---------------------------------------------------------------------------
# corners_bad_kit_lib.toml - corner whose kit Liberty is not shipped
# ---------------------------------------------------------------------------

[[corner]]
name        = "ff_125C_1v98"
process     = "ff"
vdd         = 1.98
temperature = 125.0
kit_lib     = "ff_125C_1v98"
grid_from   = "ff_100C_1v95"
