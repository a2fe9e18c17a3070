# ---------------------------------------------------------------------------
# defaults_unknown_key.toml - defaults with a misspelt setting
# ---------------------------------------------------------------------------
[load_delay]
max_step_fs = 2.0
