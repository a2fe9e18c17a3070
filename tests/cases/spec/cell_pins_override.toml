# ---------------------------------------------------------------------------
# cell_pins_override.toml - later pin list replacing the earlier one
# ---------------------------------------------------------------------------

name = "sky130_fd_sc_hd__a21oi_2"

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
function  = "!((A1&A2)|B1)"
