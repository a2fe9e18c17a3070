# ---------------------------------------------------------------------------
# defaults_nokit.toml - defaults naming a kit that is not installed
# ---------------------------------------------------------------------------
[kit]
pdk = "nokit"
