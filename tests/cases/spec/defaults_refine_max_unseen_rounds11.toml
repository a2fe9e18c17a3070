# ---------------------------------------------------------------------------
# defaults_refine_max_unseen_rounds11.toml - [refine] value just past its limit
# ---------------------------------------------------------------------------
[refine]
max_unseen_rounds = 11
