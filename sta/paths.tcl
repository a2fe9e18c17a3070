# ---------------------------------------------------------------------------
# paths.tcl - arrivals along one timed path in OpenSTA
# ---------------------------------------------------------------------------
# Sourced after the run folder's sta_inputs.tcl, which sets the ct_ variables
# below; `celltiming paths` writes both and reads every CTSTA line. Any other
# line on stdout is a fault of the run.
#
#   sta -no_init -no_splash -exit build/run/paths/rc/tt_025C_1v80/NAME/sta.tcl

foreach name {ct_liberty ct_verilog ct_top ct_spef ct_case ct_from ct_to ct_slews_ns ct_loads_pf ct_stages ct_points} {
  if {![info exists $name]} {
    puts "Error: paths.tcl: $name is not set"
    exit 1
  }
}

# Arcs that the case levels leave enabled, from report_edges: one block per
# arc set, headed "FROM -> TO TYPE", with "Disabled by ..." and
# "Condition: ..." lines where they apply
proc ct_enabled_arcs {instance from_pin to_pin} {
  sta::redirect_string_begin
  report_edges -from [get_pins $instance/$from_pin] -to [get_pins $instance/$to_pin]
  set text [sta::redirect_string_end]
  set arcs {}
  set open 0
  foreach line [split $text "\n"] {
    if {[regexp {^(\S+) -> (\S+) (\S+)$} $line -> from to type]} {
      if {$open && !$disabled} { lappend arcs [list $type $condition] }
      set open 1
      set disabled 0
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

  # Side inputs never switch. OpenSTA still takes a driver's slew as the
  # largest over every arc into the pin, arcs from constant pins included at
  # a zero input slew, so those arcs are disabled outright.
  foreach stage $ct_stages {
    lassign $stage instance from_pin to_pin side_pins
    foreach side_pin $side_pins {
      set_disable_timing -from $side_pin -to $to_pin [get_cells $instance]
    }
  }

  # The arc each stage takes
  foreach stage $ct_stages {
    lassign $stage instance from_pin to_pin side_pins
    set arcs [ct_enabled_arcs $instance $from_pin $to_pin]
    if {[llength $arcs] == 0} {
      puts "CTSTA arc instance=$instance from=$from_pin to=$to_pin type=- condition=-"
    }
    foreach arc $arcs {
      lassign $arc type condition
      puts "CTSTA arc instance=$instance from=$from_pin to=$to_pin type=$type condition=$condition"
    }
  }

  # Arrivals at every point, both edges, for each input slew and end load
  foreach slew_ns $ct_slews_ns {
    foreach load_pf $ct_loads_pf {
      set_input_transition $slew_ns [get_ports $ct_from]
      set_load -pin_load $load_pf [get_ports $ct_to]
      foreach pin_name $ct_points {
        set pin [get_pins $pin_name]
        puts [format "CTSTA point slew_ns=%s load_pf=%s pin=%s arrival_rise_ns=%s arrival_fall_ns=%s slew_rise_ns=%s slew_fall_ns=%s" \
                $slew_ns $load_pf $pin_name \
                [get_property $pin arrival_max_rise] [get_property $pin arrival_max_fall] \
                [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]]
      }
      foreach edge {rise fall} {
        set ends [find_timing_paths -${edge}_from [get_ports $ct_from] -to [get_ports $ct_to] -unconstrained]
        if {[llength $ends] != 1} {
          puts "Error: paths.tcl: [llength $ends] paths from $ct_from ($edge) to $ct_to"
          exit 1
        }
        set points [get_property [lindex $ends 0] points]
        set end_arrival [get_property [lindex $points end] arrival]
        puts "CTSTA path slew_ns=$slew_ns load_pf=$load_pf input_edge=$edge arrival_ns=$end_arrival"
      }
    }
  }
} message]} {
  puts "Error: paths.tcl: $message"
  exit 1
}
