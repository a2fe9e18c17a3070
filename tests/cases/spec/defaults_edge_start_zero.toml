# ---------------------------------------------------------------------------
# defaults_edge_start_zero.toml - edge start just past its limit
# ---------------------------------------------------------------------------
[load_delay]
edge_start_ns = 0.0
