# ---------------------------------------------------------------------------
# defaults_wrong_type.toml - defaults with a quoted number
# ---------------------------------------------------------------------------
[load_delay]
max_step_ps = "2.0"
