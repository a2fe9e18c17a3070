# ---------------------------------------------------------------------------
# defaults_half_period_per_slew_zero.toml - half_period_per_slew just past its limit
# ---------------------------------------------------------------------------
[load_delay]
half_period_per_slew = 0.0
