# ---------------------------------------------------------------------------
# cell_ff_clear_names_state.toml - clear naming the stored state
# ---------------------------------------------------------------------------

[ff]
clear = "!RESET_B&IQ"
