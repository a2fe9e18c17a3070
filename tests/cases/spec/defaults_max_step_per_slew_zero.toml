# ---------------------------------------------------------------------------
# defaults_max_step_per_slew_zero.toml - step share just past its lower limit
# ---------------------------------------------------------------------------
[load_delay]
max_step_per_slew = 0.0
