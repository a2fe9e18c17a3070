# ---------------------------------------------------------------------------
# settled_unknown_kind.toml - a kind that is no netlist kind
# ---------------------------------------------------------------------------

[[settled_delay_grid]]
corner      = "tt_025C_1v80"
kind        = "spef"
related_pin = "A1"
pin         = "Y"
index_1     = [0.01, 1.5]
index_2     = [0.0005, 0.01]
