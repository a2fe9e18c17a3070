# ---------------------------------------------------------------------------
# defaults_half_period_per_pf_zero.toml - half_period_ns_per_pf just past its limit
# ---------------------------------------------------------------------------
[load_delay]
half_period_ns_per_pf = 0.0
