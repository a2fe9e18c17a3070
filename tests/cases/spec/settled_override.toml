# ---------------------------------------------------------------------------
# settled_override.toml - a later list of dfrtp_4 that replaces the settled grids whole
# ---------------------------------------------------------------------------

[[settled_delay_grid]]
corner      = "ss_n40C_1v62"
kind        = "rc"
related_pin = "CLK"
pin         = "Q"
index_1     = [0.01, 1.5]
index_2     = [0.0005, 0.01]
