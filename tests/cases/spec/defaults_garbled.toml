# ---------------------------------------------------------------------------
# defaults_garbled.toml - defaults with a doubled equals sign
# ---------------------------------------------------------------------------
[kit]
pdk = = "sky130A"
