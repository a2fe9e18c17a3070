// ---------------------------------------------------------------------------
// signoff_config.h - libraries named by signoff configurations
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace ct {

// One [[corner]] of a configuration and the libraries it judges
struct SignoffCorner {
  std::string name;
  std::vector<std::string> lib_patterns;  // absolute, normalised; may hold *
};

// What the project reads of a signoff configuration (signoff/NAME.toml).
// Every other key is signoff's and is left alone.
struct SignoffConfiguration {
  std::string name;  // `name`, else the file's name without .toml
  std::string path;
  std::vector<SignoffCorner> corners;
  std::vector<std::string> cells;  // [library] cells
  bool extracted = false;          // [library] names a netlist or parasitics
  // Netlist kind of the configuration's cells: "plain" where signoff
  // simulates the kit's SPICE, K for a [library] netlist of the project's
  // pattern build/netlists/{cell}.K.spice, "" for any other netlist
  std::string netlist_kind;
  std::map<std::string, double> limits;  // [limits] entries that are numbers
};

// Reads `path`, with its `include` files, whose paths are relative to
// `project_root`, as are the `lib` patterns. $PDK_ROOT, $FLOW_HOME and the
// entries of [vars] are expanded. A missing or garbled file, a `lib` that is
// not a list of strings, a [[corner]] without a name or a $NAME that nothing
// defines throws ct::Error.
SignoffConfiguration read_signoff_configuration(const std::string& path, const std::string& project_root);

// Configurations that a pending row's NAME stands for: signoff/NAME.toml, or
// with * in NAME every file of the folder whose name matches. NAME "*" alone
// is every configuration and gives none here (see pending.h). A NAME that
// matches no file, or a file whose own `name` differs from NAME, throws.
std::vector<SignoffConfiguration> configurations_named(const std::string& name, const std::string& folder,
                                                       const std::string& project_root);

// Whether one of the configuration's [[corner]] lib patterns names the file
bool configuration_names_library(const SignoffConfiguration& configuration, const std::string& library_path);

// Whether a whole-corner row of the configuration covers the library of
// `kind` at `corner`: its [[corner]] of that name names the file, or, with
// its lib dropped as signoff asks of a corner left out, the configuration's
// netlist kind is `kind`. A [[corner]] without lib whose configuration has no
// netlist kind of the project's throws, since no library can be told.
bool configuration_covers_corner(const SignoffConfiguration& configuration, const std::string& corner,
                                 const std::string& kind, const std::string& library_path);

// Absolute, normalised path of `path` under `root` (when relative)
std::string absolute_path_under(const std::string& path, const std::string& root);

}  // namespace ct
