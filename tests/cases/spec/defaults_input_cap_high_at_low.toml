# ---------------------------------------------------------------------------
# defaults_input_cap_high_at_low.toml - [input_cap] window closed: high_ff equals low_ff
# ---------------------------------------------------------------------------
[input_cap]
high_ff = 0.05
