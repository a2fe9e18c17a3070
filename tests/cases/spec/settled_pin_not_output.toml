# ---------------------------------------------------------------------------
# settled_pin_not_output.toml - a delay grid whose pin is an input
# ---------------------------------------------------------------------------

[[settled_delay_grid]]
corner      = "tt_025C_1v80"
kind        = "rc"
related_pin = "A1"
pin         = "B1"
index_1     = [0.01, 1.5]
index_2     = [0.0005, 0.01]
