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

// "u5/D": one slash with a name on either side
bool is_instance_pin(const std::string& text) {
  const std::size_t slash = text.find('/');
  return slash != std::string::npos && slash > 0 && slash + 1 < text.size() &&
         text.find('/', slash + 1) == std::string::npos;
}

// launch, data and clock keys of a path launched by a flop
void read_launch(SpecTable& table, PathSpec& path) {
  if (table.has("launch")) {
    const std::string launch = table.string("launch");
    if (launch == "clock")
      path.launch = PathLaunch::clock;
    else if (launch == "clear")
      path.launch = PathLaunch::clear;
    else
      table.fail_key("launch", "must be \"clock\" or \"clear\", got \"" + launch + "\"");
  }
  if (!path.launched_by_flop()) {
    for (const char* key : {"data", "clock"})
      if (table.has(key)) table.fail_key(key, "only a path with a launch names a data or clock port");
    if (path.to_port.find('/') != std::string::npos)
      table.fail_key("to", "only a path launched by a flop ends at an instance pin, got " + path.to_port);
    return;
  }

  if (!table.has("data")) table.fail_key("data", "a path launched by a flop names the flop's data port");
  path.data_port = table.string("data");
  if (path.launch == PathLaunch::clock) {
    if (table.has("clock")) table.fail_key("clock", "a path launched by the clock is clocked at its from port");
    path.clock_port = path.from_port;
  } else {
    if (!table.has("clock")) table.fail_key("clock", "a path launched by the clear names the port that clocks the store");
    path.clock_port = table.string("clock");
  }
  if (!is_instance_pin(path.to_port))
    table.fail_key("to", "a path launched by a flop ends at a flop's data pin (INSTANCE/PIN), got " + path.to_port);
  if (path.data_port.empty()) table.fail_key("data", "empty port name");
  if (path.clock_port.empty()) table.fail_key("clock", "empty port name");
  if (path.data_port == path.from_port || path.data_port == path.clock_port)
    table.fail_key("data", "port " + path.data_port + " is already the from or clock port");
  if (path.launch == PathLaunch::clear && path.clock_port == path.from_port)
    table.fail_key("clock", "the clear port " + path.from_port + " cannot also be the clock");
}

PathSpec read_path(SpecTable table) {
  PathSpec path;
  path.name = table.string("name");
  path.verilog_path = table.string("verilog");
  path.from_port = table.string("from");
  path.to_port = table.string("to");
  read_launch(table, path);

  // Case levels
  SpecTable levels = table.table("case");
  for (const std::string& port : levels.keys()) {
    const double level = levels.number(port);
    if (level != 0 && level != 1) levels.fail_key(port, fmt::format("case level must be 0 or 1, got {}", level));
    if (port == path.from_port || port == path.to_port)
      levels.fail_key(port, "the path's own start or end port cannot be held at a level");
    if (path.launched_by_flop() && (port == path.data_port || port == path.clock_port))
      levels.fail_key(port, "the deck drives the launching flop's data and clock ports, so they cannot be held");
    path.case_levels.push_back({port, level == 1});
  }
  levels.finish();

  // Wires and their SPEF
  if (table.has("wire"))
    for (SpecTable& wire_table : table.tables("wire")) path.wires.push_back(read_wire(wire_table));
  if (table.has("spef")) path.spef_path = table.string("spef");
  table.finish();

  if (path.name.empty()) table.fail_key("name", "empty path name");
  if (path.from_port.find('/') != std::string::npos) table.fail_key("from", "a path starts at a port, got " + path.from_port);
  if (path.from_port == path.to_port) table.fail_key("to", "the end port is the start port");
  if (!path.wires.empty() && path.spef_path.empty()) table.fail_key("spef", "a path with wires needs its SPEF file");
  if (path.wires.empty() && !path.spef_path.empty()) table.fail_key("spef", "a SPEF file on a path with no wire");
  std::set<std::string> nets;
  for (const WireSpec& wire : path.wires)
    if (!nets.insert(wire.net).second) table.fail_key("wire", "net " + wire.net + " carries two wires");
  return path;
}

}  // namespace

const char* launch_name(PathLaunch launch) {
  switch (launch) {
    case PathLaunch::port: return "port";
    case PathLaunch::clock: return "clock";
    case PathLaunch::clear: return "clear";
  }
  return "port";
}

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
