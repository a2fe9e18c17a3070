# ---------------------------------------------------------------------------
# defaults_max_step_per_slew_over.toml - step share just past its upper limit
# ---------------------------------------------------------------------------
[load_delay]
max_step_per_slew = 1.001
