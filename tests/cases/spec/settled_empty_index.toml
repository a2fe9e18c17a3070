# ---------------------------------------------------------------------------
# settled_empty_index.toml - index_1 with no point
# ---------------------------------------------------------------------------

[[settled_delay_grid]]
corner      = "tt_025C_1v80"
kind        = "rc"
related_pin = "A1"
pin         = "Y"
index_1     = []
index_2     = [0.0005, 0.01]
