# ---------------------------------------------------------------------------
# defaults_no_model_lib.toml - defaults naming a missing model file
# ---------------------------------------------------------------------------
[kit]
model_lib = "libs.tech/combined/missing.lib.spice"
