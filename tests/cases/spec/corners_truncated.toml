# ---------------------------------------------------------------------------
# corners_truncated.toml - corner set cut inside a value
# ---------------------------------------------------------------------------

[[corner]]
name        = "tt_025C_1v80"
process     = "tt"
vdd         = 1.