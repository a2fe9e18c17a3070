# ---------------------------------------------------------------------------
# defaults_missing_key.toml - defaults without max_step_ps
# ---------------------------------------------------------------------------

[kit]
pdk_root  = "$PDK_ROOT"
pdk       = "sky130A"
library   = "sky130_fd_sc_hd"
model_lib = "libs.tech/combined/sky130.lib.spice"

[simulator]
command = "ngspice"

# Transient of one load-delay point: the related input rises at edge_start_ns,
# falls half_period later. Each half period must be long enough for the output
# to settle to within settle_pct_of_vdd of its rail, which the deck checks.
[load_delay]
edge_start_ns         = 0.2
half_period_base_ns   = 2.0
half_period_per_slew  = 4.0     # times the full-swing ramp time
half_period_ns_per_pf = 40.0    # times the load
max_step_per_slew     = 0.02    # largest step as a share of the full-swing ramp
settle_pct_of_vdd     = 1.0
