# ---------------------------------------------------------------------------
# cell_ff_clear_names_data.toml - clear naming a pin of next_state
# ---------------------------------------------------------------------------

[ff]
clear = "!D"
