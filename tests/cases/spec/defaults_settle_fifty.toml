# ---------------------------------------------------------------------------
# defaults_settle_fifty.toml - settle band just past its upper limit
# ---------------------------------------------------------------------------
[load_delay]
settle_pct_of_vdd = 50.0
