# ---------------------------------------------------------------------------
# defaults_unset_variable.toml - defaults naming an unset variable
# ---------------------------------------------------------------------------
[simulator]
command = "${CT_UNSET_VARIABLE}/ngspice"
