# ---------------------------------------------------------------------------
# cell_ff_second_clock.toml - a second pin marked clock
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
clock     = true
[[pin]]
name      = "RESET_B"
direction = "input"
[[pin]]
name      = "Q"
direction = "output"
function  = "IQ"

[ff]
clocked_on = "CLK"
next_state = "D"
clear      = "!RESET_B"
