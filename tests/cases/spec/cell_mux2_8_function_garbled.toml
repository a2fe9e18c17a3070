# ---------------------------------------------------------------------------
# cell_mux2_8_function_garbled.toml - mux2_8 whose function doubles an operator
# ---------------------------------------------------------------------------

name = "sky130_fd_sc_hd__mux2_8"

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
name      = "A0"
direction = "input"
[[pin]]
name      = "A1"
direction = "input"
[[pin]]
name      = "S"
direction = "input"
[[pin]]
name      = "X"
direction = "output"
function  = "(A0&!S) | (A1&&S)"
