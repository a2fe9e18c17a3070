# ---------------------------------------------------------------------------
# defaults_refine_max_rounds15.toml - [refine] value just past its limit
# ---------------------------------------------------------------------------
[refine]
max_rounds = 1.5
