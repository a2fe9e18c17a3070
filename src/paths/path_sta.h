// ---------------------------------------------------------------------------
// path_sta.h - OpenSTA arrivals along a timed path
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "core/types.h"
#include "paths/timed_path.h"

namespace ct {

// One arc set that the case levels leave enabled ("-": no condition)
struct StaArc {
  std::string instance;
  std::string from_pin;
  std::string to_pin;
  std::string type;
  std::string condition;
};

// Arrival and slew of both edges at one pin, for one input slew and end
// load; -infinity where sta printed -INF (no path reaches that edge)
struct StaPoint {
  double slew_ns = 0;
  double load_pf = 0;
  std::string pin;
  double arrival_rise_ns = 0;
  double arrival_fall_ns = 0;
  double slew_rise_ns = 0;
  double slew_fall_ns = 0;
};

// The end arrival of the path that starts with input_edge
struct StaPathEnd {
  double slew_ns = 0;
  double load_pf = 0;
  Edge input_edge = Edge::rise;
  double arrival_ns = 0;
};

// A flop launch: the arrival of the input edge at the launching flop's
// clock or clear pin, and the input slew of the launching arc in OpenSTA's
// delay calculation, for one input slew and extra load
struct StaLaunch {
  double slew_ns = 0;
  double load_pf = 0;
  std::string pin;
  Edge edge = Edge::rise;
  double arrival_ns = 0;
  double arc_slew_ns = 0;
};

// The end arrival of a flop launch for one input edge and end edge
struct StaPinEnd {
  double slew_ns = 0;
  double load_pf = 0;
  Edge input_edge = Edge::rise;
  Edge output_edge = Edge::rise;
  double arrival_ns = 0;
};

struct StaArrivals {
  std::vector<StaArc> arcs;
  std::vector<StaPoint> points;
  std::vector<StaPathEnd> ends;
  std::vector<StaLaunch> launches;  // sta/flop_paths.tcl only
  std::vector<StaPinEnd> pin_ends;  // sta/flop_paths.tcl only
};

// Reads what sta/paths.tcl or sta/flop_paths.tcl prints. Every line must be
// a CTSTA arc, point, path, launch or end line with all of its fields; any
// other line (a warning, an error, a stray print), a field that is not a
// number or an edge where one is due (a point's arrival or slew may be
// -INF), or no line at all throws ct::Error naming the source and line.
StaArrivals parse_sta_arrivals(const std::string& output, const std::string& source);

// Liberty's when in OpenSTA's printed form: "A1&!A2" -> "A1*!A2", spaces
// dropped; "" -> "-"
std::string sta_condition(const std::string& when);

// OpenSTA's role of a Liberty timing_type, as sta/flop_paths.tcl prints it:
// combinational, Reg_Clk_to_Q (rising_edge), Reg_Set/Clr (clear); any other
// throws
std::string sta_arc_type(const std::string& timing_type);

// Checks the parsed arrivals against the path: exactly one enabled arc per
// stage, of the stage's timing_type and with its when; one point line for
// every point, slew and load and one path line for every input edge, slew
// and load; each path line equal, to 2 fs, to its end point's arrival of the
// edge the stage senses give. A path launched by a flop has no path lines
// but, for every slew and load, one launch line at the launching flop's pin
// with the input edge arriving at 0 and the launching arc taking the input
// slew (the clock is propagated), each to 2 fs, and one end line for every
// launch edge, equal to its end point's arrival; every arc from each stage's
// disabled pins must be printed and disabled.
// Throws ct::Error on the first fault.
void check_sta_arrivals(const StaArrivals& arrivals, const TimedPath& path, const std::vector<double>& slews_ns,
                        const std::vector<double>& loads_pf, const std::string& source);

// The point's arrival of the edge it takes for the launch edge; a point
// line missing or given twice, or no arrival of that edge, throws
double sta_arrival_ns(const StaArrivals& arrivals, const TimedPath& path, const PathPoint& point, Edge launch_edge,
                      double slew_ns, double load_pf);

// Tcl that sets the ct_ variables of sta/paths.tcl for one path, or of
// sta/flop_paths.tcl for a path launched by a flop
std::string sta_inputs_tcl(const TimedPath& path, const std::string& liberty_path, const std::string& verilog_path,
                           const std::string& spef_path, const std::vector<double>& slews_ns,
                           const std::vector<double>& loads_pf);

// Writes run_folder/sta_inputs.tcl and run_folder/sta.tcl (which sources
// them and then paths_tcl), runs `sta_command -no_init -no_splash -exit
// sta.tcl` there, keeps its output in sta.log, and parses and checks it.
// A missing sta, a non-zero exit or a crash throws.
StaArrivals run_sta_arrivals(const TimedPath& path, const std::string& liberty_path, const std::string& spef_path,
                             const std::vector<double>& slews_ns, const std::vector<double>& loads_pf,
                             const std::string& run_folder, const std::string& sta_command,
                             const std::string& paths_tcl);

}  // namespace ct
