# ---------------------------------------------------------------------------
# cell_ff_next_state_garbled.toml - edfxtp_1's next_state with a doubled operator
# ---------------------------------------------------------------------------

[ff]
next_state = "(D&DE) | (IQ&&!DE)"
