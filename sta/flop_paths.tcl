# ---------------------------------------------------------------------------
# flop_paths.tcl - arrivals along one path launched by a flop
# ---------------------------------------------------------------------------
# Sourced after the run folder's sta_inputs.tcl, which sets the ct_ variables
# below; `celltiming paths` writes both and reads every CTSTA line. Any other
# line on stdout is a fault of the run.
#
#   sta -no_init -no_splash -exit build/run/paths/rc/tt_025C_1v80/NAME/sta.tcl

foreach name {ct_liberty ct_verilog ct_top ct_spef ct_case ct_launch ct_from ct_clock ct_launch_pin ct_to
              ct_load_net ct_ends ct_slews_ns ct_loads_pf ct_stages ct_points} {
  if {![info exists $name]} {
    puts "Error: flop_paths.tcl: $name is not set"
    exit 1
  }
}
if {$ct_launch ne "clock" && $ct_launch ne "clear"} {
  puts "Error: flop_paths.tcl: ct_launch is $ct_launch, not clock or clear"
  exit 1
}

# Clock period, far longer than any path
set ct_clock_period_ns 1000.0

# Arcs from one pin to another that nothing disables, from report_edges: one
# block per arc set, headed "FROM -> TO ROLE", with "Disabled by ..." and
# "Condition: ..." lines where they apply. A flop's roles hold spaces
# ("Reg Clk to Q"), which are printed as underscores.
proc ct_enabled_arcs {instance from_pin to_pin} {
  sta::redirect_string_begin
  report_edges -from [get_pins $instance/$from_pin] -to [get_pins $instance/$to_pin]
  set text [sta::redirect_string_end]
  set arcs {}
  set open 0
  foreach line [split $text "\n"] {
    if {[regexp {^(\S+) -> (\S+) (\S.*)$} $line -> from to role]} {
      if {$open && !$disabled} { lappend arcs [list $type $condition] }
      set open 1
      set disabled 0
      set type [string map {" " "_"} [string trim $role]]
      set condition "-"
    } elseif {[regexp {^\s+Disabled} $line]} {
      set disabled 1
    } elseif {[regexp {^\s+Condition: (.*)$} $line -> text_condition]} {
      set condition [string map {" " ""} $text_condition]
    }
  }
  if {$open && !$disabled} { lappend arcs [list $type $condition] }
  return $arcs
}

# Input slew of an arc in OpenSTA's own delay calculation, which reads an
# ideal clock's slew as 0 whatever the port's transition
proc ct_arc_slew {from_pin to_pin} {
  sta::redirect_string_begin
  report_dcalc -digits 6 -from [get_pins $from_pin] -to [get_pins $to_pin]
  set text [sta::redirect_string_end]
  if {![regexp {input_net_transition = (\S+)} $text -> slew]} {
    puts "Error: flop_paths.tcl: report_dcalc gives no input_net_transition of $from_pin -> $to_pin"
    exit 1
  }
  return $slew
}

proc ct_print_arcs {instance from_pin to_pin} {
  set arcs [ct_enabled_arcs $instance $from_pin $to_pin]
  if {[llength $arcs] == 0} {
    puts "CTSTA arc instance=$instance from=$from_pin to=$to_pin type=- condition=-"
  }
  foreach arc $arcs {
    lassign $arc type condition
    puts "CTSTA arc instance=$instance from=$from_pin to=$to_pin type=$type condition=$condition"
  }
}

if {[catch {
  # Design
  read_liberty $ct_liberty
  read_verilog $ct_verilog
  link_design $ct_top
  if {$ct_spef ne ""} {
    read_spef $ct_spef
  }
  foreach {port level} $ct_case {
    set_case_analysis $level [get_ports $port]
  }

  # OpenSTA leaves clear and preset arcs untimed by default. They are
  # enabled, and every arc into a stage output but the path's own is
  # disabled, as on the combinational paths: held inputs, and at the
  # launching flop the clock or the clear that does not launch.
  set sta_preset_clear_arcs_enabled 1
  foreach stage $ct_stages {
    lassign $stage instance from_pin to_pin disabled_pins
    foreach disabled_pin $disabled_pins {
      set_disable_timing -from $disabled_pin -to $to_pin [get_cells $instance]
    }
  }

  # The clock-launched path starts at the clock pin with the port's slew
  if {$ct_launch eq "clock"} {
    create_clock -name ct_clock -period $ct_clock_period_ns [get_ports $ct_clock]
    set_propagated_clock [all_clocks]
  }

  # The arc each stage takes, and those it must not
  foreach stage $ct_stages {
    lassign $stage instance from_pin to_pin disabled_pins
    ct_print_arcs $instance $from_pin $to_pin
    foreach disabled_pin $disabled_pins {
      ct_print_arcs $instance $disabled_pin $to_pin
    }
  }

  # Arrivals at the launching pin and every point, and the end of each
  # launch edge, for each input slew and extra load. A path starts at a
  # register's clock pin or at a port, so the clear's is found from its port.
  set launch_pin [get_pins $ct_launch_pin]
  set launch_output [lindex $ct_stages 0 0]/[lindex $ct_stages 0 2]
  set input_edge [lindex $ct_ends 0 0]
  if {$ct_launch eq "clock"} {
    set start $launch_pin
  } else {
    set start [get_ports $ct_from]
  }
  foreach slew_ns $ct_slews_ns {
    foreach load_pf $ct_loads_pf {
      set_input_transition $slew_ns [get_ports $ct_from]
      set_load $load_pf [get_nets $ct_load_net]
      puts [format "CTSTA launch slew_ns=%s load_pf=%s pin=%s edge=%s arrival_ns=%s arc_slew_ns=%s" \
              $slew_ns $load_pf $ct_launch_pin $input_edge \
              [get_property $launch_pin arrival_max_$input_edge] [ct_arc_slew $ct_launch_pin $launch_output]]
      foreach pin_name $ct_points {
        set pin [get_pins $pin_name]
        puts [format "CTSTA point slew_ns=%s load_pf=%s pin=%s arrival_rise_ns=%s arrival_fall_ns=%s slew_rise_ns=%s slew_fall_ns=%s" \
                $slew_ns $load_pf $pin_name \
                [get_property $pin arrival_max_rise] [get_property $pin arrival_max_fall] \
                [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]]
      }
      foreach end $ct_ends {
        lassign $end from_edge to_edge
        set ends [find_timing_paths -${from_edge}_from $start -${to_edge}_to [get_pins $ct_to] -unconstrained]
        if {[llength $ends] != 1} {
          puts "Error: flop_paths.tcl: [llength $ends] paths from $ct_launch_pin ($from_edge) to $ct_to ($to_edge)"
          exit 1
        }
        set points [get_property [lindex $ends 0] points]
        set end_arrival [get_property [lindex $points end] arrival]
        puts "CTSTA end slew_ns=$slew_ns load_pf=$load_pf input_edge=$from_edge output_edge=$to_edge arrival_ns=$end_arrival"
      }
    }
  }
} message]} {
  puts "Error: flop_paths.tcl: $message"
  exit 1
}
