# ---------------------------------------------------------------------------
# settled_not_increasing.toml - index_1 with a point that does not increase
# ---------------------------------------------------------------------------

[[settled_delay_grid]]
corner      = "tt_025C_1v80"
kind        = "rc"
related_pin = "A1"
pin         = "Y"
index_1     = [0.01, 0.2, 0.2, 1.5]
index_2     = [0.0005, 0.01]
