// ---------------------------------------------------------------------------
// timed_path.cpp - a chain of cells from a path netlist
// ---------------------------------------------------------------------------
#include "paths/timed_path.h"

#include <algorithm>
#include <cmath>
#include <cctype>
#include <memory>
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

// A flop output whose function is IQ or IQ_N
bool is_state_output(const KitCell& cell, const PinModel& pin) {
  if (!cell.has_ff || pin.direction != "output") return false;
  const Function function(pin.function);
  const std::vector<std::string>& names = function.pins();
  return names.size() == 1 && (names[0] == cell.ff.state_variable || names[0] == cell.ff.inverted_variable);
}

// Timing groups of a flop output from the cell's ff group: the clock's
// rising_edge group first, then each clear pin's
std::vector<ArcGroup> flop_groups(const KitCell& cell, const PinModel& output) {
  const Function output_function(output.function);
  const Function next_state(cell.ff.next_state);
  std::unique_ptr<Function> clear;
  if (!cell.ff.clear.empty()) clear = std::make_unique<Function>(cell.ff.clear);
  const FlopFunctions flop{cell.ff.clocked_on, &next_state, clear.get()};
  std::vector<std::string> inputs;
  for (const PinModel& pin : cell.pins)
    if (pin.direction == "input") inputs.push_back(pin.name);
  return enumerate_sequential_arcs(output.name, output_function, flop, inputs);
}

// The flop's data pin, as its first state output's clock arc names it; "" for
// a cell that is no flop
std::string flop_data_pin(const KitCell& cell) {
  for (const PinModel& pin : cell.pins)
    if (is_state_output(cell, pin)) return flop_groups(cell, pin).front().states.front().data_pin;
  return "";
}

// The written group of the launching arc: exactly one of the state's
// timing_type from its related pin, with the ff group's sense
void select_flop_group(const std::string& path, PathStage& stage, const PinModel& output, const ArcState& state) {
  const std::string arc = fmt::format("path {}: {} ({}) {} -> {} {}", path, stage.instance, stage.cell,
                                      stage.input_pin, stage.output_pin, state.timing_type);
  std::vector<const TimingGroup*> groups;
  for (const TimingGroup& group : output.timing)
    if (group.related_pin == stage.input_pin && group.timing_type == state.timing_type) groups.push_back(&group);
  if (groups.size() != 1)
    throw Error(fmt::format("{}: the library has {} groups of this arc, not one", arc, groups.size()));
  if (groups.front()->timing_sense != state.sense)
    throw Error(fmt::format("{}: the written group is {}, the ff group gives {}", arc,
                            liberty_name(groups.front()->timing_sense), liberty_name(state.sense)));
  stage.sense = state.sense;
  stage.when = groups.front()->when;
  stage.timing_type = state.timing_type;
  for (const TimingGroup& group : output.timing)
    if (group.related_pin != stage.input_pin && !contains(stage.disabled_pins, group.related_pin))
      stage.disabled_pins.push_back(group.related_pin);
}

}  // namespace

std::vector<std::string> TimedPath::cells() const {
  std::vector<std::string> names;
  for (const PathStage& stage : stages)
    if (!contains(names, stage.cell)) names.push_back(stage.cell);
  return names;
}

std::vector<Edge> TimedPath::launch_edges() const {
  if (spec.launch == PathLaunch::clear) return {output_level(launch_state, false) ? Edge::rise : Edge::fall};
  return {Edge::rise, Edge::fall};
}

Edge TimedPath::input_edge(Edge launch_edge) const {
  if (spec.launch == PathLaunch::clock) return Edge::rise;
  if (spec.launch == PathLaunch::clear) return launch_state.related_asserts_high ? Edge::rise : Edge::fall;
  return launch_edge;
}

Edge TimedPath::edge_at(const PathPoint& point, Edge launch_edge) const {
  return launch_edge == Edge::rise ? point.edge_on_rise : opposite(point.edge_on_rise);
}

const std::string& TimedPath::end_net() const {
  if (stages.empty()) throw Error("path " + spec.name + " has no stage");
  return stages.back().output_net;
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
  const bool flop_launch = spec.launched_by_flop();

  // Ports: the start, the end, the launching flop's clock and data, and an
  // input held at a level for each other
  std::map<std::string, bool> case_levels;
  for (const auto& [port, level] : spec.case_levels) {
    if (!contains(module.inputs, port)) fail("case level on " + port + ", which is no input port");
    case_levels[port] = level;
  }
  if (!contains(module.inputs, spec.from_port)) fail("start port " + spec.from_port + " is no input port");
  if (flop_launch) {
    if (!contains(module.inputs, spec.data_port)) fail("data port " + spec.data_port + " is no input port");
    if (!contains(module.inputs, spec.clock_port)) fail("clock port " + spec.clock_port + " is no input port");
    if (!module.outputs.empty())
      fail("the netlist has output port " + module.outputs.front() + "; a path that ends at a flop's data pin has none");
  } else {
    if (!contains(module.outputs, spec.to_port)) fail("end port " + spec.to_port + " is no output port");
    if (module.outputs.size() != 1) fail("the netlist has outputs other than the end port");
  }
  auto driven_by_deck = [&](const std::string& port) {
    return port == spec.from_port || (flop_launch && (port == spec.data_port || port == spec.clock_port));
  };
  for (const std::string& input : module.inputs)
    if (!driven_by_deck(input) && !case_levels.count(input)) fail("input port " + input + " has no case level");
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
  auto pin_text = [&](const PinUse& use) { return module.instances[use.instance].name + "/" + use.pin; };

  // The output that carries the path on: the end port, or a net that drives a cell
  auto carry_on = [&](const VerilogInstance& instance, const KitCell& cell, PathStage& stage) {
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
  };

  // Levels of the inputs a stage holds, in the library's pin order
  auto held_levels = [&](const VerilogInstance& instance, const KitCell& cell, const std::vector<std::string>& skipped) {
    SideLevels side;
    for (const PinModel& pin : cell.pins) {
      if (pin.direction != "input" || contains(skipped, pin.name)) continue;
      const std::string& side_net = instance.net_of(pin.name);
      auto level = case_levels.find(side_net);
      if (level == case_levels.end())
        fail(instance.name + " input " + pin.name + " is on net " + side_net + ", which no case level holds");
      side.push_back({pin.name, level->second});
    }
    return side;
  };

  // Launching flop: the one whose data pin is on the data port
  std::set<std::size_t> visited;
  std::string net = spec.from_port;
  if (flop_launch) {
    const std::vector<PinUse>& on_data = loads[spec.data_port];
    if (on_data.size() != 1)
      fail(fmt::format("data port {} drives {} pins; it must drive the launching flop's data pin alone", spec.data_port,
                       on_data.size()));
    const std::size_t launching = on_data.front().instance;
    const VerilogInstance& instance = module.instances[launching];
    const KitCell& cell = *cells[launching];
    if (!cell.has_ff || flop_data_pin(cell) != on_data.front().pin)
      fail("data port " + spec.data_port + " is on " + pin_text(on_data.front()) + ", which is no flop's data pin");

    // Clock: flop clock pins only, the launching flop's among them
    const std::vector<PinUse>& on_clock = loads[spec.clock_port];
    bool clocks_launching = false;
    for (const PinUse& use : on_clock) {
      const KitCell& load_cell = *cells[use.instance];
      if (!load_cell.has_ff || load_cell.ff.clocked_on != use.pin)
        fail("clock port " + spec.clock_port + " drives " + pin_text(use) + ", which is no flop's clock pin");
      clocks_launching = clocks_launching || use.instance == launching;
    }
    if (on_clock.empty()) fail("clock port " + spec.clock_port + " drives no flop");
    if (!clocks_launching)
      fail("clock port " + spec.clock_port + " does not clock " + instance.name + ", the flop on data port " +
           spec.data_port);

    // Launching pin: the clock, or the clear port on a clear pin alone
    PathStage stage;
    stage.instance = instance.name;
    stage.cell = cell.name;
    stage.input_net = spec.from_port;
    if (spec.launch == PathLaunch::clock) {
      stage.input_pin = cell.ff.clocked_on;
    } else {
      const std::vector<PinUse>& on_clear = loads[spec.from_port];
      if (on_clear.size() != 1 || on_clear.front().instance != launching)
        fail("clear port " + spec.from_port + " must drive a clear pin of " + instance.name + " alone");
      stage.input_pin = on_clear.front().pin;
    }
    carry_on(instance, cell, stage);
    const PinModel& output = *find_pin(cell, stage.output_pin);
    if (!is_state_output(cell, output))
      fail(instance.name + " carries the path on from " + stage.output_pin + ", whose function is not " +
           cell.ff.state_variable + " or " + cell.ff.inverted_variable);
    const ArcState* state = nullptr;
    std::vector<ArcGroup> groups = flop_groups(cell, output);
    for (const ArcGroup& group : groups)
      if (group.related_pin == stage.input_pin) state = &group.states.front();
    const std::string wanted = spec.launch == PathLaunch::clock ? "rising_edge" : "clear";
    if (!state || state->timing_type != wanted)
      fail(fmt::format("{} {} is not a {} pin of {} (ff clocked_on \"{}\", clear \"{}\")", instance.name,
                       stage.input_pin, spec.launch == PathLaunch::clock ? "clock" : "clear", cell.name,
                       cell.ff.clocked_on, cell.ff.clear));

    // Held inputs at the levels the ff group stores at
    stage.side = held_levels(instance, cell, {stage.input_pin, state->clock_pin, state->data_pin});
    for (const auto& [pin, level] : stage.side)
      for (const auto& [wanted_pin, wanted_level] : state->side)
        if (pin == wanted_pin && level != wanted_level)
          fail(fmt::format("{} input {} is held at {}, but the {} arc of {} needs {}", instance.name, pin,
                           level ? 1 : 0, wanted, cell.name, wanted_level ? 1 : 0));
    select_flop_group(name, stage, output, *state);
    path.launch_state = *state;
    path.stages.push_back(stage);
    visited.insert(launching);
    net = stage.output_net;
  }

  // End pin of a flop launch: a flop's data pin
  std::size_t end_instance = module.instances.size();
  std::string end_pin;
  if (flop_launch) {
    const std::size_t slash = spec.to_port.find('/');
    const std::string instance_name = spec.to_port.substr(0, slash);
    end_pin = spec.to_port.substr(slash + 1);
    for (std::size_t index = 0; index < module.instances.size(); ++index)
      if (module.instances[index].name == instance_name) end_instance = index;
    if (end_instance == module.instances.size()) fail("end pin " + spec.to_port + " names no instance");
    const KitCell& cell = *cells[end_instance];
    if (!cell.has_ff) fail("end pin " + spec.to_port + " is not a flop's data pin: " + cell.name + " is no flop");
    const std::string data_pin = flop_data_pin(cell);
    if (end_pin != data_pin)
      fail("end pin " + spec.to_port + " is not a flop's data pin: the data pin of " + instance_name + " is " + data_pin);
    const VerilogInstance& instance = module.instances[end_instance];
    for (const PinModel& pin : cell.pins) {
      if (pin.direction != "input" || pin.name == end_pin) continue;
      const std::string& net = instance.net_of(pin.name);
      if (net != spec.clock_port && !case_levels.count(net))
        fail(instance_name + " input " + pin.name + " is on net " + net + ", which is neither the clock nor held");
    }
  }

  // Walk from the start to the end port or pin
  while (flop_launch || net != spec.to_port) {
    const std::vector<PinUse>& on_path = loads[net];
    if (on_path.empty()) fail("net " + net + " drives no cell and is not the end port");
    if (on_path.size() > 1) fail("net " + net + " fans out to " + std::to_string(on_path.size()) + " pins");
    const PinUse entry = on_path.front();
    if (entry.instance == end_instance && entry.pin == end_pin) {
      visited.insert(end_instance);
      break;
    }
    if (!visited.insert(entry.instance).second) fail("the path enters " + module.instances[entry.instance].name + " twice");
    const VerilogInstance& instance = module.instances[entry.instance];
    const KitCell& cell = *cells[entry.instance];
    if (cell.has_ff)
      fail("the path enters flop " + instance.name + " (" + cell.name + ") at " + entry.pin +
           "; a path starts at a flop's clock or clear and ends at a flop's data pin, never passing through one");

    PathStage stage;
    stage.instance = instance.name;
    stage.cell = cell.name;
    stage.input_pin = entry.pin;
    stage.input_net = net;
    carry_on(instance, cell, stage);
    stage.side = held_levels(instance, cell, {stage.input_pin});
    for (const auto& [pin, level] : stage.side) stage.disabled_pins.push_back(pin);
    const PinModel& output = *find_pin(cell, stage.output_pin);
    stage.sense = sense_by_function(name, stage, output);
    select_timing_group(name, stage, output);
    path.stages.push_back(stage);
    net = stage.output_net;
  }
  if (!flop_launch && !loads[spec.to_port].empty()) fail("the end port " + spec.to_port + " also drives a cell");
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

  // Points of arrival; a launching flop's output takes the launch edge itself
  Edge edge = Edge::rise;
  for (const PathStage& stage : path.stages) {
    if (!stage.sequential() && stage.sense == TimingSense::negative_unate) edge = opposite(edge);
    path.points.push_back({stage.instance + "/" + stage.output_pin, stage.output_net, edge});
    if (const PathWire* wire = path.wire_on(stage.output_net))
      path.points.push_back({wire->load_instance + "/" + wire->load_pin, wire_far_node(wire->net), edge});
  }
  if (flop_launch) path.points.push_back({spec.to_port, path.end_net(), edge});
  return path;
}

}  // namespace ct
