# ---------------------------------------------------------------------------
# defaults_refine_unseen_seed_negative.toml - [refine] seed below zero
# ---------------------------------------------------------------------------
[refine]
unseen_seed = -1
