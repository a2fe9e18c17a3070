// ---------------------------------------------------------------------------
// path_spec.h - control file of the timed paths
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "spec/defaults.h"

namespace ct {

// A routed wire placed on one net of a path
struct WireSpec {
  std::string net;
  double resistance_ohm = 0;
  double capacitance_ff = 0;
  int segments = 0;
};

// Where a path starts: at an input port, or at a flop whose clock or clear
// launches it
enum class PathLaunch { port, clock, clear };
const char* launch_name(PathLaunch launch);  // port, clock, clear

// One path: a structural Verilog netlist, its start and end, and the levels
// held on every other input port (case analysis in OpenSTA, a DC source in
// ngspice). A path launched by a flop starts at the flop's clock or clear
// port and ends at a flop's data pin (to = "u5/D"); the deck drives its
// clock and data ports to store a known value before each measured edge.
struct PathSpec {
  std::string name;
  std::string verilog_path;
  std::string from_port;
  std::string to_port;  // an output port, or INSTANCE/PIN on a flop launch
  std::vector<std::pair<std::string, bool>> case_levels;  // file order
  std::vector<WireSpec> wires;
  std::string spef_path;  // the committed SPEF of the wires; "" when none
  PathLaunch launch = PathLaunch::port;
  std::string data_port;   // flop launch: the port on the launching flop's data pin
  std::string clock_port;  // flop launch: the port on its clock; from_port when the clock launches

  bool launched_by_flop() const { return launch != PathLaunch::port; }
};

struct PathSet {
  std::string source;
  LoadDelaySettings transient;  // [path_delay]: window and step of the path decks
  std::vector<PathSpec> paths;

  const PathSpec& path(const std::string& name) const;  // throws when unknown
};

// Reads [path_delay] and every [[path]] of the file. Throws ct::Error (file,
// key) on a missing, unknown or mistyped key, a repeated path name, a case
// level other than 0 or 1, a case level on the start or end port, a wire
// without a spef file or a spef file without a wire, a wire net given twice,
// or no path at all. A launch other than "clock" or "clear", a flop launch
// without its data port (and, for the clear, its clock port) or ending
// anywhere but INSTANCE/PIN, a data or clock key without a launch, a port
// named in two roles, a case level on the data or clock port, and an
// instance pin as the end of a path with no launch throw too. Relative file
// names are kept as written.
PathSet read_path_set(const std::string& path);

}  // namespace ct
