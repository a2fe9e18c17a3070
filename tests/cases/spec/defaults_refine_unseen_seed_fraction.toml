# ---------------------------------------------------------------------------
# defaults_refine_unseen_seed_fraction.toml - [refine] seed that is no whole number
# ---------------------------------------------------------------------------
[refine]
unseen_seed = 1.5
