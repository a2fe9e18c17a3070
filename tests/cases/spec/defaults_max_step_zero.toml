# ---------------------------------------------------------------------------
# defaults_max_step_zero.toml - step ceiling just past its limit
# ---------------------------------------------------------------------------
[load_delay]
max_step_ps = 0.0
