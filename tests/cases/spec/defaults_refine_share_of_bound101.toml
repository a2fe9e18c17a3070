# ---------------------------------------------------------------------------
# defaults_refine_share_of_bound101.toml - [refine] value just past its limit
# ---------------------------------------------------------------------------
[refine]
share_of_bound = 1.01
