# ---------------------------------------------------------------------------
# cell_output_without_function.toml - output without function
# ---------------------------------------------------------------------------

name = "sky130_fd_sc_hd__inv_1"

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
name      = "Y"
direction = "output"
