# ---------------------------------------------------------------------------
# cell_ff_next_state_truncated.toml - sdfxtp_1's next_state cut short
# ---------------------------------------------------------------------------

[ff]
next_state = "(D&!SCE) | (SCD&"
