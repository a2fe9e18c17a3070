# ---------------------------------------------------------------------------
# paths.toml - timed paths of the path check
# ---------------------------------------------------------------------------
# Each path enters at `from` and leaves at `to`; every other input port is
# held at its case level, which selects one written timing group per stage.
# Wires are written to the SPEF by `celltiming paths --write-spef` and
# placed as the same ladder in the path's deck. A path with a `launch`
# starts at the clock or clear port of the flop whose data pin is on `data`
# and ends at a flop's data pin (`to` = INSTANCE/PIN); the deck drives the
# data port and the clock (`from`, or `clock` on a clear launch).

# Transient of one path point: as [load_delay] of spec/defaults.toml, with a
# base half period for four stages
[path_delay]
edge_start_ns         = 0.2
half_period_base_ns   = 2.0
half_period_per_slew  = 2.0
half_period_ns_per_pf = 40.0
max_step_per_slew     = 0.02
max_step_ps           = 2.0
settle_pct_of_vdd     = 1.0
max_window_doublings  = 3

[[path]]
name    = "a21oi_chain4"
verilog = "tests/cases/paths/a21oi_chain4.v"
from    = "a"
to      = "y"
case    = { hold_0 = 0, hold_1 = 1 }

[[path]]
name    = "a21oi_wire"
verilog = "tests/cases/paths/a21oi_wire.v"
from    = "a"
to      = "y"
case    = { hold_0 = 0, hold_1 = 1 }
spef    = "tests/cases/paths/a21oi_wire.spef"

# About 150 um of met1 between u1 and u2
[[path.wire]]
net            = "n1"
resistance_ohm = 250
capacitance_ff = 25
segments       = 4

[[path]]
name    = "mux2_chain4"
verilog = "tests/cases/paths/mux2_chain4.v"
from    = "a"
to      = "y"
case    = { hold_0 = 0, hold_1 = 1 }

[[path]]
name    = "fa_ripple4"
verilog = "tests/cases/paths/fa_ripple4.v"
from    = "a"
to      = "y"
case    = { hold_0 = 0, hold_1 = 1 }

[[path]]
name    = "mixed_chain"
verilog = "tests/cases/paths/mixed_chain.v"
from    = "a"
to      = "y"
case    = { hold_0 = 0, hold_1 = 1 }

[[path]]
name    = "dfrtp_a21oi_dfrtp"
verilog = "tests/cases/paths/dfrtp_a21oi_dfrtp.v"
launch  = "clock"
from    = "clk"
data    = "d"
to      = "u5/D"
case    = { reset_b = 1, hold_0 = 0, hold_1 = 1 }

[[path]]
name    = "dfrtp_clear_a21oi_dfrtp"
verilog = "tests/cases/paths/dfrtp_clear_a21oi_dfrtp.v"
launch  = "clear"
from    = "reset_b"
clock   = "clk"
data    = "d"
to      = "u5/D"
case    = { hold_0 = 0, hold_1 = 1 }
