# ---------------------------------------------------------------------------
# defaults_window_doublings_fraction.toml - window doublings not a count
# ---------------------------------------------------------------------------
[load_delay]
max_window_doublings = 1.5
