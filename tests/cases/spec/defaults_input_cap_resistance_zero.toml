# ---------------------------------------------------------------------------
# defaults_input_cap_resistance_zero.toml - [input_cap] source resistance at zero
# ---------------------------------------------------------------------------
[input_cap]
source_resistance_ohm = 0
