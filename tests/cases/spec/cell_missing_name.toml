# ---------------------------------------------------------------------------
# cell_missing_name.toml - cell file without name
# ---------------------------------------------------------------------------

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
function  = "!A"
