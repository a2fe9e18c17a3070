# ---------------------------------------------------------------------------
# corners_not_array.toml - corner given as a plain table
# ---------------------------------------------------------------------------

[corner]
name = "tt_025C_1v80"
