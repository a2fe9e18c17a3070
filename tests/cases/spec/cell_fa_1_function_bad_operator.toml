# ---------------------------------------------------------------------------
# cell_fa_1_function_bad_operator.toml - fa_1 whose SUM function has a garbled operator
# ---------------------------------------------------------------------------

name = "sky130_fd_sc_hd__fa_1"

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
name      = "A"
direction = "input"
[[pin]]
name      = "B"
direction = "input"
[[pin]]
name      = "CIN"
direction = "input"
[[pin]]
name      = "COUT"
direction = "output"
function  = "(A&B) | (A&CIN) | (B&CIN)"
[[pin]]
name      = "SUM"
direction = "output"
function  = "(A&!B&!CIN) | (!A&B&!CIN) ^| (!A&!B&CIN) | (A&B&CIN)"
