# ---------------------------------------------------------------------------
# control_unknown_key.toml - override file with a misspelt key
# ---------------------------------------------------------------------------
[load_delay]
max_step_pss = 1.0
