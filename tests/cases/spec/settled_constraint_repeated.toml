# ---------------------------------------------------------------------------
# settled_constraint_repeated.toml - one constraint table of dfrtp_4 settled twice
# ---------------------------------------------------------------------------

[[settled_constraint_grid]]
corner      = "tt_025C_1v80"
kind        = "rc"
pin         = "D"
related_pin = "CLK"
timing_type = "hold_rising"
constraint  = "fall_constraint"
index_1     = [0.01, 1.5]
index_2     = [0.01, 1.5]
[[settled_constraint_grid]]
corner      = "tt_025C_1v80"
kind        = "rc"
pin         = "D"
related_pin = "CLK"
timing_type = "hold_rising"
constraint  = "fall_constraint"
index_1     = [0.01, 0.5, 1.5]
index_2     = [0.01, 1.5]
