# ---------------------------------------------------------------------------
# defaults_input_cap_resolution_inside.toml - [input_cap] resolution just narrower than the window
# ---------------------------------------------------------------------------
[input_cap]
resolution_ff = 49.949
