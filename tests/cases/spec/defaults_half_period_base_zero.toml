# ---------------------------------------------------------------------------
# defaults_half_period_base_zero.toml - half period base just past its limit
# ---------------------------------------------------------------------------
[load_delay]
half_period_base_ns = 0.0
