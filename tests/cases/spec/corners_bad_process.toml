# ---------------------------------------------------------------------------
# corners_bad_process.toml - corner with a process outside tt/ss/ff
# ---------------------------------------------------------------------------

[[corner]]
name        = "fs_025C_1v80"
process     = "fs"
vdd         = 1.80
temperature = 25.0
kit_lib     = "none"
grid_from   = "tt_025C_1v80"
