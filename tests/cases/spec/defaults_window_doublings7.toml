# ---------------------------------------------------------------------------
# defaults_window_doublings7.toml - window doublings just past their limit
# ---------------------------------------------------------------------------
[load_delay]
max_window_doublings = 7
