# ---------------------------------------------------------------------------
# defaults_refine_bound_ps201.toml - [refine] value just past its limit
# ---------------------------------------------------------------------------
[refine]
bound_ps = 2.01
