# ---------------------------------------------------------------------------
# defaults_refine_bound_pct501.toml - [refine] value just past its limit
# ---------------------------------------------------------------------------
[refine]
bound_pct = 5.01
