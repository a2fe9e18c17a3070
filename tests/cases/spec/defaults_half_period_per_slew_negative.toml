# ---------------------------------------------------------------------------
# defaults_half_period_per_slew_negative.toml - half period per slew just past its limit
# ---------------------------------------------------------------------------
[load_delay]
half_period_per_slew = -0.001
