# ---------------------------------------------------------------------------
# cell_no_ground.toml - cell without primary_ground
# ---------------------------------------------------------------------------

name = "sky130_fd_sc_hd__inv_1"

[[pg_pin]]
name     = "VPWR"
pg_type  = "primary_power"

[[pin]]
name      = "A"
direction = "input"
[[pin]]
name      = "Y"
direction = "output"
function  = "!A"
