# ---------------------------------------------------------------------------
# corners_none.toml - corner set without corners
# ---------------------------------------------------------------------------
# nothing
