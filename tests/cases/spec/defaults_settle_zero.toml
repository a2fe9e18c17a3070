# ---------------------------------------------------------------------------
# defaults_settle_zero.toml - settle band just past its lower limit
# ---------------------------------------------------------------------------
[load_delay]
settle_pct_of_vdd = 0.0
