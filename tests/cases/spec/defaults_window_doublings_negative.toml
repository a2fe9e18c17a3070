# ---------------------------------------------------------------------------
# defaults_window_doublings_negative.toml - window doublings below zero
# ---------------------------------------------------------------------------
[load_delay]
max_window_doublings = -1
