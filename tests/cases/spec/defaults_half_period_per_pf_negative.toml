# ---------------------------------------------------------------------------
# defaults_half_period_per_pf_negative.toml - half period per load just past its limit
# ---------------------------------------------------------------------------
[load_delay]
half_period_ns_per_pf = -0.001
