# ---------------------------------------------------------------------------
# cell_ff_next_state_names_output.toml - next_state naming the output
# ---------------------------------------------------------------------------

[ff]
next_state = "Q"
