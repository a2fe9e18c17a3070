# ---------------------------------------------------------------------------
# settled_constraint_output_pin.toml - a constraint grid whose pin is the output Q
# ---------------------------------------------------------------------------

[[settled_constraint_grid]]
corner      = "tt_025C_1v80"
kind        = "rc"
pin         = "Q"
related_pin = "CLK"
timing_type = "setup_rising"
constraint  = "rise_constraint"
index_1     = [0.01, 1.5]
index_2     = [0.01, 1.5]
