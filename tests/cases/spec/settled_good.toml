# ---------------------------------------------------------------------------
# settled_good.toml - settled grids of dfrtp_4 in both kinds
# ---------------------------------------------------------------------------

[[settled_delay_grid]]
corner      = "tt_025C_1v80"
kind        = "rc"
related_pin = "CLK"
pin         = "Q"
index_1     = [0.01, 0.1, 1.5]
index_2     = [0.0005, 0.002, 0.01]
[[settled_delay_grid]]
corner      = "tt_025C_1v80"
kind        = "plain"
related_pin = "CLK"
pin         = "Q"
index_1     = [0.01, 1.5]
index_2     = [0.0005, 0.01]
[[settled_delay_grid]]
corner      = "tt_025C_1v80"
kind        = "rc"
related_pin = "RESET_B"
pin         = "Q"
index_1     = [0.01, 0.2, 1.5]
index_2     = [0.0005, 1]

[[settled_constraint_grid]]
corner      = "tt_025C_1v80"
kind        = "rc"
pin         = "D"
related_pin = "CLK"
timing_type = "setup_rising"
constraint  = "rise_constraint"
index_1     = [0.01, 0.5, 1.5]
index_2     = [0.01, 1.5]
