# ---------------------------------------------------------------------------
# cell_ff_next_state_inverted_state.toml - next_state naming IQ_N
# ---------------------------------------------------------------------------

[ff]
next_state = "D|IQ_N"
