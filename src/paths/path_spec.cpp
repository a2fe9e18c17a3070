// ---------------------------------------------------------------------------
// path_spec.cpp - control file of the timed paths
// ---------------------------------------------------------------------------
#include "paths/path_spec.h"

#include <cmath>
#include <set>

#include <fmt/format.h>

#include "core/types.h"
#include "spec/toml_input.h"

namespace ct {

namespace {

WireSpec read_wire(SpecTable table) {
  WireSpec wire;
  wire.net = table.string("net");
  wire.resistance_ohm = table.number("resistance_ohm");
  wire.capacitance_ff = table.number("capacitance_ff");
  const double segments = table.number("segments");
  table.finish();

  if (wire.net.empty()) table.fail_key("net", "empty net name");
  if (!(std::isfinite(wire.resistance_ohm) && wire.resistance_ohm > 0))
    table.fail_key("resistance_ohm", fmt::format("must be above 0, got {}", wire.resistance_ohm));
  if (!(std::isfinite(wire.capacitance_ff) && wire.capacitance_ff > 0))
    table.fail_key("capacitance_ff", fmt::format("must be above 0, got {}", wire.capacitance_ff));
  if (!(segments >= 1 && segments <= 100 && segments == std::floor(segments)))
    table.fail_key("segments", fmt::format("must be a whole number from 1 to 100, got {}", segments));
  wire.segments = static_cast<int>(segments);
  return wire;
}

PathSpec read_path(SpecTable table) {
  PathSpec path;
  path.name = table.string("name");
  path.verilog_path = table.string("verilog");
  path.from_port = table.string("from");
  path.to_port = table.string("to");

  // Case levels
  SpecTable levels = table.table("case");
  for (const std::string& port : levels.keys()) {
    const double level = levels.number(port);
    if (level != 0 && level != 1) levels.fail_key(port, fmt::format("case level must be 0 or 1, got {}", level));
    if (port == path.from_port || port == path.to_port)
      levels.fail_key(port, "the path's own start or end port cannot be held at a level");
    path.case_levels.push_back({port, level == 1});
  }
  levels.finish();

  // Wires and their SPEF
  if (table.has("wire"))
    for (SpecTable& wire_table : table.tables("wire")) path.wires.push_back(read_wire(wire_table));
  if (table.has("spef")) path.spef_path = table.string("spef");
  table.finish();

  if (path.name.empty()) table.fail_key("name", "empty path name");
  if (path.from_port == path.to_port) table.fail_key("to", "the end port is the start port");
  if (!path.wires.empty() && path.spef_path.empty()) table.fail_key("spef", "a path with wires needs its SPEF file");
  if (path.wires.empty() && !path.spef_path.empty()) table.fail_key("spef", "a SPEF file on a path with no wire");
  std::set<std::string> nets;
  for (const WireSpec& wire : path.wires)
    if (!nets.insert(wire.net).second) table.fail_key("wire", "net " + wire.net + " carries two wires");
  return path;
}

}  // namespace

const PathSpec& PathSet::path(const std::string& name) const {
  for (const PathSpec& spec : paths)
    if (spec.name == name) return spec;
  throw Error(source + ": no path named " + name);
}

PathSet read_path_set(const std::string& path) {
  toml::table merged = read_merged_toml({path});
  SpecTable top(merged, path, "");
  PathSet set;
  set.source = path;
  set.transient = read_transient_settings(top.table("path_delay"));
  std::set<std::string> names;
  for (SpecTable& table : top.tables("path")) {
    set.paths.push_back(read_path(table));
    if (!names.insert(set.paths.back().name).second)
      table.fail_key("name", "path " + set.paths.back().name + " is given twice");
  }
  top.finish();
  if (set.paths.empty()) throw Error(path + ": no [[path]]");
  return set;
}

}  // namespace ct
