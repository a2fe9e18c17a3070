# ---------------------------------------------------------------------------
# settled_missing_key.toml - a delay grid without its kind
# ---------------------------------------------------------------------------

[[settled_delay_grid]]
corner      = "tt_025C_1v80"
related_pin = "A1"
pin         = "Y"
index_1     = [0.01, 1.5]
index_2     = [0.0005, 0.01]
