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

// One path: a structural Verilog netlist, its start and end ports, and the
// levels held on every other input port (case analysis in OpenSTA, a DC
// source in ngspice)
struct PathSpec {
  std::string name;
  std::string verilog_path;
  std::string from_port;
  std::string to_port;
  std::vector<std::pair<std::string, bool>> case_levels;  // file order
  std::vector<WireSpec> wires;
  std::string spef_path;  // the committed SPEF of the wires; "" when none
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
// or no path at all. Relative file names are kept as written.
PathSet read_path_set(const std::string& path);

}  // namespace ct
