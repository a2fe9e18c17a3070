# ---------------------------------------------------------------------------
# defaults_truncated.toml - defaults cut inside a string
# ---------------------------------------------------------------------------
[kit]
pdk_root  = "$PDK_RO