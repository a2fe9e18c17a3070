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

// Arrival and slew of both edges at one pin, for one input slew and end load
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

struct StaArrivals {
  std::vector<StaArc> arcs;
  std::vector<StaPoint> points;
  std::vector<StaPathEnd> ends;
};

// Reads what sta/paths.tcl prints. Every line must be a CTSTA arc, point or
// path line with all of its fields; any other line (a warning, an error, a
// stray print), a field that is not a number where one is due, or no line at
// all throws ct::Error naming the source and line.
StaArrivals parse_sta_arrivals(const std::string& output, const std::string& source);

// Liberty's when in OpenSTA's printed form: "A1&!A2" -> "A1*!A2", spaces
// dropped; "" -> "-"
std::string sta_condition(const std::string& when);

// Checks the parsed arrivals against the path: exactly one enabled arc per
// stage, of type combinational and with the stage's when; one point line
// for every point, slew and load and one path line for every input edge,
// slew and load; each path line equal, to 2 fs, to its end point's arrival
// of the edge the stage senses give. Throws ct::Error on the first fault.
void check_sta_arrivals(const StaArrivals& arrivals, const TimedPath& path, const std::vector<double>& slews_ns,
                        const std::vector<double>& loads_pf, const std::string& source);

// The point's arrival of the edge it takes when the input takes input_edge
double sta_arrival_ns(const StaArrivals& arrivals, const TimedPath& path, const PathPoint& point, Edge input_edge,
                      double slew_ns, double load_pf);

// Tcl that sets the ct_ variables of sta/paths.tcl for one path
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
