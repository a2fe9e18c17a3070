# ---------------------------------------------------------------------------
# defaults_override.toml - defaults overriding two settings
# ---------------------------------------------------------------------------
[simulator]
command = "/usr/bin/ngspice"
[load_delay]
max_step_ps = 1.5
