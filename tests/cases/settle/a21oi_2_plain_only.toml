# ---------------------------------------------------------------------------
# a21oi_2_plain_only.toml - a21oi_2 with no settled grid and no final newline
# ---------------------------------------------------------------------------

name = "sky130_fd_sc_hd__a21oi_2"

[[pg_pin]]
name     = "VPWR"
pg_type  = "primary_power"
[[pg_pin]]
name     = "VGND"
pg_type  = "primary_ground"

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