# ---------------------------------------------------------------------------
# cell_a21oi_2_unsettled.toml - a21oi_2 without settled grids
# ---------------------------------------------------------------------------

name = "sky130_fd_sc_hd__a21oi_2"

[[pg_pin]]
name     = "VPWR"
pg_type  = "primary_power"
[[pg_pin]]
name     = "VGND"
pg_type  = "primary_ground"
[[pg_pin]]
name     = "VPB"
pg_type  = "nwell"
[[pg_pin]]
name     = "VNB"
pg_type  = "pwell"

[[pin]]
name      = "A1"
direction = "input"
[[pin]]
name      = "A2"
direction = "input"
[[pin]]
name      = "B1"
direction = "input"
[[pin]]
name      = "Y"
direction = "output"
function  = "(!A1&!B1) | (!A2&!B1)"
