# ---------------------------------------------------------------------------
# settled_unknown_pin.toml - a related_pin that the cell does not have
# ---------------------------------------------------------------------------

[[settled_delay_grid]]
corner      = "tt_025C_1v80"
kind        = "rc"
related_pin = "C1"
pin         = "Y"
index_1     = [0.01, 1.5]
index_2     = [0.0005, 0.01]
