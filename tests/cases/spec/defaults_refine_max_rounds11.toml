# ---------------------------------------------------------------------------
# defaults_refine_max_rounds11.toml - [refine] value just past its limit
# ---------------------------------------------------------------------------
[refine]
max_rounds = 11
