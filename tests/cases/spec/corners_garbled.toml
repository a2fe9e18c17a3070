# ---------------------------------------------------------------------------
# corners_garbled.toml - corner set with a broken table header
# ---------------------------------------------------------------------------

[[corner]
name = "tt_025C_1v80"
