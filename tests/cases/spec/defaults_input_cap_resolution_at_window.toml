# ---------------------------------------------------------------------------
# defaults_input_cap_resolution_at_window.toml - [input_cap] resolution as wide as the window
# ---------------------------------------------------------------------------
[input_cap]
resolution_ff = 49.95
