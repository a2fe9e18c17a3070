# ---------------------------------------------------------------------------
# defaults_at_limits.toml - defaults at the edge of every range
# ---------------------------------------------------------------------------
[load_delay]
edge_start_ns         = 0.001
half_period_base_ns   = 0.001
half_period_per_slew  = 0.001
half_period_ns_per_pf = 0.001
max_step_per_slew     = 1.0
max_step_ps           = 2
settle_pct_of_vdd     = 49.9
max_window_doublings  = 6
