# ---------------------------------------------------------------------------
# a21oi_2_hand_entry.toml - a21oi_2 with an rc grid outside any generated block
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

[[settled_delay_grid]]
corner      = "tt_025C_1v80"
kind        = "rc"
related_pin = "A1"
pin         = "Y"
index_1     = [0.01, 1.5]
index_2     = [0.0005, 0.2]
