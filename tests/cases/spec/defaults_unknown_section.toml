# ---------------------------------------------------------------------------
# defaults_unknown_section.toml - defaults with an unknown section
# ---------------------------------------------------------------------------
[load_dealy]
max_step_ps = 2.0
