# ---------------------------------------------------------------------------
# settled_constraint_not_increasing.toml - a constraint grid whose index_2 falls
# ---------------------------------------------------------------------------

[[settled_constraint_grid]]
corner      = "tt_025C_1v80"
kind        = "plain"
pin         = "D"
related_pin = "CLK"
timing_type = "setup_rising"
constraint  = "fall_constraint"
index_1     = [0.01, 1.5]
index_2     = [1.5, 0.01]
