# ---------------------------------------------------------------------------
# settled_constraint_bad_type.toml - a constraint grid of a timing type other than setup or hold
# ---------------------------------------------------------------------------

[[settled_constraint_grid]]
corner      = "tt_025C_1v80"
kind        = "rc"
pin         = "D"
related_pin = "CLK"
timing_type = "recovery_rising"
constraint  = "rise_constraint"
index_1     = [0.01, 1.5]
index_2     = [0.01, 1.5]
