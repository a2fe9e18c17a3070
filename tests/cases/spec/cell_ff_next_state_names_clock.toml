# ---------------------------------------------------------------------------
# cell_ff_next_state_names_clock.toml - next_state naming the clock
# ---------------------------------------------------------------------------

[ff]
next_state = "D&CLK"
