# ---------------------------------------------------------------------------
# settled_unknown_key.toml - a delay grid with a key the reader does not know
# ---------------------------------------------------------------------------

[[settled_delay_grid]]
corner      = "tt_025C_1v80"
kind        = "rc"
related_pin = "A1"
pin         = "Y"
index_1     = [0.01, 1.5]
index_2     = [0.0005, 0.01]
index_3     = [1, 2]
