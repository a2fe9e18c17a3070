# ---------------------------------------------------------------------------
# cell_ff_clocked_on_data_pin.toml - clocked_on naming a pin not marked clock
# ---------------------------------------------------------------------------

[ff]
clocked_on = "D"
