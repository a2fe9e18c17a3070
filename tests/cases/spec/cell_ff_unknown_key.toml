# ---------------------------------------------------------------------------
# cell_ff_unknown_key.toml - an ff key that is not read
# ---------------------------------------------------------------------------

[ff]
preset = "!SET_B"
