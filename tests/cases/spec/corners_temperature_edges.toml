# ---------------------------------------------------------------------------
# corners_temperature_edges.toml - temperatures at and just past the model span
# ---------------------------------------------------------------------------

[[corner]]
name        = "ss_n40C_1v60"
process     = "ss"
vdd         = 1.60
temperature = -40.0
kit_lib     = "none"
grid_from   = "ss_n40C_1v60"

[[corner]]
name        = "ss_125C_1v60"
process     = "ss"
vdd         = 1.60
temperature = 125
kit_lib     = "none"
grid_from   = "ss_100C_1v60"

[[corner]]
name        = "ss_n41C_1v60"
process     = "ss"
vdd         = 1.60
temperature = -40.5
kit_lib     = "none"
grid_from   = "ss_n40C_1v60"

[[corner]]
name        = "ss_126C_1v60"
process     = "ss"
vdd         = 1.60
temperature = 125.5
kit_lib     = "none"
grid_from   = "ss_100C_1v60"
