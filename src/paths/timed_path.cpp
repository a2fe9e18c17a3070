// ---------------------------------------------------------------------------
// timed_path.cpp - a chain of cells from a path netlist
// ---------------------------------------------------------------------------
#include "paths/timed_path.h"

#include <algorithm>
#include <cmath>
#include <cctype>
#include <set>

#include <fmt/format.h>

#include "core/text_file.h"
#include "logic/function.h"

namespace ct {

namespace {

struct PinUse {
  std::size_t instance = 0;
  std::string pin;
};

bool contains(const std::vector<std::string>& names, const std::string& name) {
  return std::find(names.begin(), names.end(), name) != names.end();
}

const PinModel* find_pin(const KitCell& cell, const std::string& name) {
  for (const PinModel& pin : cell.pins)
    if (pin.name == name) return &pin;
  return nullptr;
}

// positive_unate when the output follows the input at these levels,
// negative_unate when it opposes it; a stage where it does neither throws
TimingSense sense_by_function(const std::string& path, const PathStage& stage, const PinModel& output) {
  Function function(output.function);
  std::map<std::string, bool> levels;
  for (const auto& [pin, level] : stage.side) levels[pin] = level;
  levels[stage.input_pin] = false;
  const bool at_low = function.evaluate(levels);
  levels[stage.input_pin] = true;
  const bool at_high = function.evaluate(levels);
  if (at_low == at_high)
    throw Error(fmt::format("path {}: {} {} -> {} is not sensitised by the case levels ({} = {} either way)", path,
                            stage.instance, stage.input_pin, stage.output_pin, stage.output_pin, at_low ? 1 : 0));
  return at_high ? TimingSense::positive_unate : TimingSense::negative_unate;
}

// The written group OpenSTA keeps under the case levels: the one conditional
// group whose when holds, or the unconditional group where there is no
// conditional group at all
void select_timing_group(const std::string& path, PathStage& stage, const PinModel& output) {
  std::map<std::string, bool> levels;
  for (const auto& [pin, level] : stage.side) levels[pin] = level;
  const TimingGroup* unconditional = nullptr;
  std::vector<const TimingGroup*> holding;
  bool any_conditional = false;
  for (const TimingGroup& group : output.timing) {
    if (group.related_pin != stage.input_pin || group.timing_type != "combinational") continue;
    if (group.when.empty()) {
      unconditional = &group;
      continue;
    }
    any_conditional = true;
    // The input itself never appears in its own group's when
    if (Function(group.when).evaluate(levels)) holding.push_back(&group);
  }
  const std::string arc = fmt::format("path {}: {} ({}) {} -> {}", path, stage.instance, stage.cell, stage.input_pin,
                                      stage.output_pin);
  const TimingGroup* chosen = nullptr;
  if (holding.size() > 1)
    throw Error(arc + ": the case levels hold the when of " + std::to_string(holding.size()) + " groups");
  if (holding.size() == 1) {
    chosen = holding.front();
  } else if (any_conditional) {
    throw Error(arc + ": the case levels hold no written when");
  } else if (unconditional) {
    chosen = unconditional;
  } else {
    throw Error(arc + ": the library has no combinational timing group of this pair");
  }
  if (chosen->timing_sense != stage.sense)
    throw Error(fmt::format("{}: the written group (when \"{}\") is {}, the function gives {}", arc, chosen->when,
                            liberty_name(chosen->timing_sense), liberty_name(stage.sense)));
  stage.when = chosen->when;
}

}  // namespace

std::vector<std::string> TimedPath::cells() const {
  std::vector<std::string> names;
  for (const PathStage& stage : stages)
    if (!contains(names, stage.cell)) names.push_back(stage.cell);
  return names;
}

Edge TimedPath::edge_at(const PathPoint& point, Edge input_edge) const {
  return input_edge == Edge::rise ? point.edge_on_rise : opposite(point.edge_on_rise);
}

const PathWire* TimedPath::wire_on(const std::string& net) const {
  for (const PathWire& wire : wires)
    if (wire.net == net) return &wire;
  return nullptr;
}

std::string wire_far_node(const std::string& net) { return "ct_far_" + net; }

const KitCell& library_cell(const std::map<std::string, KitCell>& library, const std::string& name) {
  auto found = library.find(name);
  if (found == library.end()) throw Error("path: cell " + name + " is not in the library");
  return found->second;
}

bool same_setting(double left, double right) { return std::fabs(left - right) <= 1e-9 * std::fabs(right) + 1e-12; }

TimedPath build_timed_path(const PathSpec& spec, const VerilogModule& module,
                           const std::map<std::string, KitCell>& library) {
  const std::string& name = spec.name;
  auto fail = [&](const std::string& what) { throw Error("path " + name + " (" + spec.verilog_path + "): " + what); };
  TimedPath path;
  path.spec = spec;
  path.module = module;

  // Ports: the start, the end, and an input held at a level for each other
  std::map<std::string, bool> case_levels;
  for (const auto& [port, level] : spec.case_levels) {
    if (!contains(module.inputs, port)) fail("case level on " + port + ", which is no input port");
    case_levels[port] = level;
  }
  if (!contains(module.inputs, spec.from_port)) fail("start port " + spec.from_port + " is no input port");
  if (!contains(module.outputs, spec.to_port)) fail("end port " + spec.to_port + " is no output port");
  if (module.outputs.size() != 1) fail("the netlist has outputs other than the end port");
  for (const std::string& input : module.inputs)
    if (input != spec.from_port && !case_levels.count(input)) fail("input port " + input + " has no case level");
  for (const std::string& net : module.wires)
    if (lower_case(net).rfind("ct_", 0) == 0) fail("net " + net + " takes the ct_ prefix of the deck's own nodes");
  for (const std::string& port : module.ports)
    if (lower_case(port).rfind("ct_", 0) == 0) fail("port " + port + " takes the ct_ prefix of the deck's own nodes");

  // Loads of every net, and each instance's cell
  std::map<std::string, std::vector<PinUse>> loads;
  std::map<std::string, int> drivers;
  std::vector<const KitCell*> cells;
  for (std::size_t index = 0; index < module.instances.size(); ++index) {
    const VerilogInstance& instance = module.instances[index];
    auto found = library.find(instance.cell);
    if (found == library.end()) fail("cell " + instance.cell + " of " + instance.name + " is not in the library");
    const KitCell& cell = found->second;
    cells.push_back(&cell);
    for (const auto& [pin_name, net] : instance.connections) {
      const PinModel* pin = find_pin(cell, pin_name);
      if (!pin) fail(instance.name + " connects pin " + pin_name + ", which " + cell.name + " lacks");
      if (pin->direction == "input") {
        if (net.empty()) fail(instance.name + " leaves input " + pin_name + " open");
        loads[net].push_back({index, pin_name});
      } else if (contains(module.inputs, net)) {
        fail(instance.name + " output " + pin_name + " drives input port " + net);
      } else if (!net.empty() && ++drivers[net] > 1) {
        fail("net " + net + " has two drivers");
      }
    }
    for (const PinModel& pin : cell.pins) {
      if (pin.direction != "input") continue;
      bool connected = false;
      for (const auto& connection : instance.connections) connected = connected || connection.first == pin.name;
      if (!connected) fail(instance.name + " does not connect input " + pin.name);
    }
  }

  // Walk from the start port to the end port
  std::set<std::size_t> visited;
  std::string net = spec.from_port;
  while (net != spec.to_port) {
    const std::vector<PinUse>& on_path = loads[net];
    if (on_path.empty()) fail("net " + net + " drives no cell and is not the end port");
    if (on_path.size() > 1) fail("net " + net + " fans out to " + std::to_string(on_path.size()) + " pins");
    const PinUse entry = on_path.front();
    if (!visited.insert(entry.instance).second) fail("the path enters " + module.instances[entry.instance].name + " twice");
    const VerilogInstance& instance = module.instances[entry.instance];
    const KitCell& cell = *cells[entry.instance];

    // The output that carries the path on: the end port, or a net that drives a cell
    PathStage stage;
    stage.instance = instance.name;
    stage.cell = cell.name;
    stage.input_pin = entry.pin;
    stage.input_net = net;
    std::vector<std::pair<std::string, std::string>> onward;
    for (const auto& [pin_name, out_net] : instance.connections) {
      const PinModel* pin = find_pin(cell, pin_name);
      if (pin->direction != "output" || out_net.empty()) continue;
      if (out_net == spec.to_port || !loads[out_net].empty()) onward.push_back({pin_name, out_net});
    }
    if (onward.empty()) fail(instance.name + " drives neither a cell nor the end port");
    if (onward.size() > 1) fail(instance.name + " carries the path on from two outputs");
    stage.output_pin = onward.front().first;
    stage.output_net = onward.front().second;

    // Side levels, in the library's pin order
    for (const PinModel& pin : cell.pins) {
      if (pin.direction != "input" || pin.name == stage.input_pin) continue;
      const std::string& side_net = instance.net_of(pin.name);
      auto level = case_levels.find(side_net);
      if (level == case_levels.end())
        fail(instance.name + " input " + pin.name + " is on net " + side_net + ", which no case level holds");
      stage.side.push_back({pin.name, level->second});
    }
    const PinModel& output = *find_pin(cell, stage.output_pin);
    stage.sense = sense_by_function(name, stage, output);
    select_timing_group(name, stage, output);
    path.stages.push_back(stage);
    net = stage.output_net;
  }
  if (!loads[spec.to_port].empty()) fail("the end port " + spec.to_port + " also drives a cell");
  for (std::size_t index = 0; index < module.instances.size(); ++index)
    if (!visited.count(index)) fail("instance " + module.instances[index].name + " is off the path");

  // Wires between two stages
  for (const WireSpec& wire_spec : spec.wires) {
    std::size_t driver = path.stages.size();
    for (std::size_t k = 0; k + 1 < path.stages.size(); ++k)
      if (path.stages[k].output_net == wire_spec.net) driver = k;
    if (driver == path.stages.size()) fail("wire net " + wire_spec.net + " does not join two stages of the path");
    PathWire wire;
    wire.net = wire_spec.net;
    wire.driver_instance = path.stages[driver].instance;
    wire.driver_pin = path.stages[driver].output_pin;
    wire.driver_cell = path.stages[driver].cell;
    wire.load_instance = path.stages[driver + 1].instance;
    wire.load_pin = path.stages[driver + 1].input_pin;
    wire.load_cell = path.stages[driver + 1].cell;
    wire.resistance_ohm = wire_spec.resistance_ohm;
    wire.capacitance_ff = wire_spec.capacitance_ff;
    wire.segments = wire_spec.segments;
    check_wire(wire);
    path.wires.push_back(wire);
  }

  // Points of arrival
  Edge edge = Edge::rise;
  for (const PathStage& stage : path.stages) {
    if (stage.sense == TimingSense::negative_unate) edge = opposite(edge);
    path.points.push_back({stage.instance + "/" + stage.output_pin, stage.output_net, edge});
    if (const PathWire* wire = path.wire_on(stage.output_net))
      path.points.push_back({wire->load_instance + "/" + wire->load_pin, wire_far_node(wire->net), edge});
  }
  return path;
}

}  // namespace ct
