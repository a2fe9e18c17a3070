# ---------------------------------------------------------------------------
# cell_garbled.toml - cell file with an unquoted string
# ---------------------------------------------------------------------------

name = sky130_fd_sc_hd__a21oi_2
