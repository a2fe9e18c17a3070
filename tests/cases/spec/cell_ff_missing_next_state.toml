# ---------------------------------------------------------------------------
# cell_ff_missing_next_state.toml - an ff group without next_state
# ---------------------------------------------------------------------------

name = "sky130_fd_sc_hd__dfrtp_4"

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
name      = "CLK"
direction = "input"
clock     = true
[[pin]]
name      = "D"
direction = "input"
[[pin]]
name      = "RESET_B"
direction = "input"
[[pin]]
name      = "Q"
direction = "output"
function  = "IQ"

[ff]
clocked_on = "CLK"
clear      = "!RESET_B"
