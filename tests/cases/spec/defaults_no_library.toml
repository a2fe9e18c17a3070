# ---------------------------------------------------------------------------
# defaults_no_library.toml - defaults naming a missing cell library
# ---------------------------------------------------------------------------
[kit]
library = "sky130_fd_sc_nolibrary"
