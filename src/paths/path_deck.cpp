// ---------------------------------------------------------------------------
// path_deck.cpp - writes the chained-netlist deck of a timed path
// ---------------------------------------------------------------------------
#include "paths/path_deck.h"

#include <cctype>

#include <fmt/format.h>

#include "deck/deck_text.h"
#include "deck/flop_deck.h"

namespace ct {

namespace {

const PathStage* stage_of(const TimedPath& path, const std::string& instance) {
  for (const PathStage& stage : path.stages)
    if (stage.instance == instance) return &stage;
  return nullptr;
}

// Node of each subckt port: supplies, the Verilog net, the far end of a
// wire at its load pin, or an open node of its own
std::string instance_line(const PathDeckInputs& inputs, const VerilogInstance& instance) {
  const TimedPath& path = inputs.path;
  auto ports = inputs.cell_ports.find(instance.cell);
  if (ports == inputs.cell_ports.end()) throw Error("path deck: no port list of " + instance.cell);
  const PathStage* stage = stage_of(path, instance.name);
  std::string line = "X" + instance.name;
  for (const std::string& port : ports->second) {
    std::string node;
    if (port == "VPWR" || port == "VPB") {
      node = "ct_vpwr";
    } else if (port == "VGND" || port == "VNB") {
      node = "0";
    } else {
      const std::string* net = nullptr;
      for (const auto& connection : instance.connections)
        if (connection.first == port) net = &connection.second;
      if (net && !net->empty()) {
        node = *net;
        const PathWire* wire = path.wire_on(*net);
        if (wire && wire->load_instance == instance.name && wire->load_pin == port) node = wire_far_node(*net);
      } else {
        bool is_input = stage && stage->input_pin == port;
        for (const auto& [pin, level] : stage ? stage->side : SideLevels{}) is_input = is_input || pin == port;
        if (is_input) throw Error("path deck: " + instance.name + " input " + port + " has no net");
        node = "ct_open_" + instance.name + "_" + port;
      }
    }
    line += " " + node;
  }
  return line + " " + instance.cell;
}

std::string upper_case(std::string text) {
  for (char& c : text) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return text;
}

std::string point_measures(const TimedPath& path) {
  std::string text;
  for (std::size_t index = 0; index < path.points.size(); ++index) {
    const PathPoint& point = path.points[index];
    const std::size_t number = index + 1;
    const std::string on_rise = edge_name(point.edge_on_rise);
    const std::string on_fall = edge_name(opposite(point.edge_on_rise));
    text += fmt::format("    * point {}: {} ({})\n", number, point.pin, point.spice_node);
    text += fmt::format(
        "    meas tran on_rise_{0} TRIG v({1}) VAL=$&input_rise_v RISE=1 TARG v({2}) VAL=$&output_{3}_v {4}=1\n",
        number, path.spec.from_port, point.spice_node, on_rise, upper_case(on_rise));
    text += fmt::format(
        "    meas tran on_fall_{0} TRIG v({1}) VAL=$&input_fall_v FALL=1 TARG v({2}) VAL=$&output_{3}_v {4}=1\n",
        number, path.spec.from_port, point.spice_node, on_fall, upper_case(on_fall));
    text += fmt::format("    let on_rise_{0}_ns = on_rise_{0} * 1e9\n    let on_fall_{0}_ns = on_fall_{0} * 1e9\n", number);
  }
  return text;
}

std::string point_fields(const TimedPath& path) {
  std::string text;
  for (std::size_t number = 1; number <= path.points.size(); ++number)
    for (Edge launch_edge : path.launch_edges())
      text += fmt::format("{0}on_{1}_{2}_ns=$&on_{1}_{2}_ns", text.empty() ? "" : " ", edge_name(launch_edge), number);
  return text;
}

// Arrivals of a flop launch: from the launching edge's crossing on the from
// port to each point, both counted from `start` (a deck variable)
std::string flop_point_measures(const TimedPath& path, const std::map<Edge, std::string>& starts) {
  const Edge input_edge = path.input_edge(path.launch_edges().front());
  std::string text;
  for (std::size_t index = 0; index < path.points.size(); ++index) {
    const PathPoint& point = path.points[index];
    const std::size_t number = index + 1;
    text += fmt::format("    * point {}: {} ({})\n", number, point.pin, point.spice_node);
    for (Edge launch_edge : path.launch_edges()) {
      auto start = starts.find(launch_edge);
      if (start == starts.end())
        throw Error(fmt::format("flop path deck: no measured edge makes {} {}", path.points.front().pin,
                                edge_name(launch_edge)));
      const std::string edge = edge_name(path.edge_at(point, launch_edge));
      text += fmt::format(
          "    meas tran on_{0}_{1} TRIG v({2}) VAL=$&input_{3}_v {4}=1 TD=$&{5} TARG v({6}) VAL=$&output_{7}_v {8}=1 "
          "TD=$&{5}\n",
          edge_name(launch_edge), number, path.spec.from_port, edge_name(input_edge), upper_case(edge_name(input_edge)),
          start->second, point.spice_node, edge, upper_case(edge));
    }
    for (Edge launch_edge : path.launch_edges())
      text += fmt::format("    let on_{0}_{1}_ns = on_{0}_{1} * 1e9\n", edge_name(launch_edge), number);
  }
  return text;
}

// Fills shared by every path deck: title lines, sources, cells, wires,
// thresholds, window and sweep
std::map<std::string, std::string> common_fills(const std::string& deck, const PathDeckInputs& inputs) {
  const TimedPath& path = inputs.path;
  check_thresholds(deck, inputs.header, true);
  check_window_settings(deck, inputs.settings);
  check_positive_values(deck, "slews_ns", inputs.slews_ns);
  check_positive_values(deck, "loads_pf", inputs.loads_pf);
  if (!(inputs.corner.vdd_v > 0)) throw Error(fmt::format("{} deck: vdd_v = {}", deck, inputs.corner.vdd_v));
  if (inputs.corner.process.empty()) throw Error(deck + " deck: corner " + inputs.corner.name + " has no process");
  if (path.stages.empty() || path.points.empty()) throw Error(deck + " deck: path " + path.spec.name + " has no stage");

  // Netlists of the cells
  std::string includes;
  for (const std::string& cell : path.cells()) {
    auto netlist = inputs.netlist_paths.find(cell);
    if (netlist == inputs.netlist_paths.end() || netlist->second.empty())
      throw Error(deck + " deck: no netlist of " + cell);
    includes += ".include \"" + netlist->second + "\"\n";
  }

  // Sources, cells and wires
  std::string case_sources;
  for (const auto& [port, level] : path.spec.case_levels)
    case_sources += fmt::format("Vcase_{0} {0} 0 {1}\n", port, level ? spice_number(inputs.corner.vdd_v) : "0");
  std::string instances;
  for (const VerilogInstance& instance : path.module.instances) instances += instance_line(inputs, instance) + "\n";
  std::string wires;
  for (const PathWire& wire : path.wires) wires += write_wire_spice(wire, wire.net, wire_far_node(wire.net));

  std::string stages;
  for (const PathStage& stage : path.stages)
    stages += fmt::format("{}{} {}->{}{}", stages.empty() ? "" : ", ", stage.instance, stage.input_pin,
                          stage.output_pin, stage.when.empty() ? "" : " when \"" + stage.when + "\"");

  std::map<std::string, std::string> fills = transient_fills(inputs.header, inputs.settings);
  fills.insert({
      {"PATH", path.spec.name},
      {"VERILOG", path.spec.verilog_path},
      {"FROM", path.spec.from_port},
      {"TO", path.spec.to_port},
      {"KIND", inputs.kind},
      {"STAGES", stages},
      {"CORNER", inputs.corner.name},
      {"SECTION", inputs.corner.process},
      {"VDD", spice_number(inputs.corner.vdd_v)},
      {"TEMP", spice_number(inputs.corner.temperature_c)},
      {"MODEL_LIB", inputs.model_lib_path},
      {"INCLUDES", includes},
      {"CASE_SOURCES", case_sources.empty() ? "* (none)\n" : case_sources},
      {"INSTANCES", instances},
      {"WIRES", wires.empty() ? "* (none)\n" : wires},
      {"SLEWS_NS", spice_list(inputs.slews_ns)},
      {"LOADS_PF", spice_list(inputs.loads_pf)},
      {"POINT_FIELDS", point_fields(path)},
  });
  return fills;
}

std::string level_v(bool level, double vdd_v) { return level ? spice_number(vdd_v) : "0"; }

}  // namespace

std::vector<std::string> path_ct_keys(const TimedPath& path) {
  std::vector<std::string> keys = {"slew_ns", "load_pf"};
  for (std::size_t number = 1; number <= path.points.size(); ++number)
    for (Edge launch_edge : path.launch_edges()) keys.push_back(fmt::format("on_{}_{}_ns", edge_name(launch_edge), number));
  keys.push_back("half_period_ns");
  keys.push_back("window_doublings");
  return keys;
}

std::string write_path_deck(const PathDeckInputs& inputs) {
  const TimedPath& path = inputs.path;
  if (path.spec.launched_by_flop())
    throw Error("path deck: path " + path.spec.name + " is launched by a flop; its deck is the flop path deck");
  std::map<std::string, std::string> fills = common_fills("path", inputs);
  const Edge end_on_rise = path.points.back().edge_on_rise;
  fills["ON_RISE_RAIL"] = end_on_rise == Edge::rise ? "vdd" : "0";
  fills["ON_FALL_RAIL"] = end_on_rise == Edge::rise ? "0" : "vdd";
  fills["POINT_MEASURES"] = point_measures(path);
  return fill_template("path", inputs.template_text, fills);
}

namespace {

// What both flop path decks share: the launching flop, its ports and the end
std::map<std::string, std::string> flop_fills(const std::string& deck, const PathDeckInputs& inputs,
                                              PathLaunch launch) {
  const TimedPath& path = inputs.path;
  if (path.spec.launch != launch || path.stages.empty() || !path.stages.front().sequential())
    throw Error(deck + " deck: path " + path.spec.name + " is not launched by the " + launch_name(launch) +
                " of a flop");
  std::map<std::string, std::string> fills = common_fills(deck, inputs);
  const PathStage& flop = path.stages.front();
  fills["FLOP"] = flop.instance;
  fills["OUTPUT_PIN"] = flop.output_pin;
  fills["CLOCK"] = path.spec.clock_port;
  fills["DATA"] = path.spec.data_port;
  fills["END_NET"] = path.end_net();
  fills["END_PIN"] = path.spec.to_port;
  return fills;
}

// The end net's level with IQ stored
std::string end_rail_v(const TimedPath& path, bool stored_iq, double vdd_v) {
  const bool end_follows = path.points.back().edge_on_rise == Edge::rise;
  return level_v(output_level(path.launch_state, stored_iq) == end_follows, vdd_v);
}

}  // namespace

std::string write_clock_path_deck(const PathDeckInputs& inputs, const std::vector<ClockPulse>& pulses) {
  const std::string deck = "clock_path";
  std::map<std::string, std::string> fills = flop_fills(deck, inputs, PathLaunch::clock);
  const TimedPath& path = inputs.path;
  const PathStage& flop = path.stages.front();
  check_clock_pulses(deck, pulses, flop.output_pin);

  const double vdd_v = inputs.corner.vdd_v;
  std::map<Edge, std::string> starts;
  fills["CLOCK_PIN"] = flop.input_pin;
  for (std::size_t index = 0; index < pulses.size(); ++index) {
    const bool stored = pulses[index].stored_iq;
    const std::string suffix = std::to_string(index);
    fills["STORED_" + suffix] = stored ? "1" : "0";
    fills["DATA_" + suffix + "_V"] = level_v(stored == path.launch_state.data_level_for_one, vdd_v);
    fills["RAIL_" + suffix + "_V"] = end_rail_v(path, stored, vdd_v);
    if (pulses[index].measured) starts[output_level(path.launch_state, stored) ? Edge::rise : Edge::fall] = "pulse_" + suffix + "_s";
  }
  fills["POINT_MEASURES"] = flop_point_measures(path, starts);
  return fill_template(deck, inputs.template_text, fills);
}

std::string write_clear_path_deck(const PathDeckInputs& inputs) {
  const std::string deck = "clear_path";
  std::map<std::string, std::string> fills = flop_fills(deck, inputs, PathLaunch::clear);
  const TimedPath& path = inputs.path;
  const ArcState& state = path.launch_state;
  const PathStage& flop = path.stages.front();
  const double vdd_v = inputs.corner.vdd_v;
  const Edge launch_edge = path.launch_edges().front();
  fills["CLEAR_PIN"] = flop.input_pin;
  fills["SENSE"] = liberty_name(flop.sense);
  fills["LAUNCH_EDGE"] = edge_name(launch_edge);
  fills["DATA_STORE_V"] = level_v(state.data_level_for_one, vdd_v);
  fills["RELEASED_V"] = level_v(!state.related_asserts_high, vdd_v);
  fills["ASSERTED_V"] = level_v(state.related_asserts_high, vdd_v);
  fills["STORED_RAIL_V"] = end_rail_v(path, true, vdd_v);
  fills["CLEARED_RAIL_V"] = end_rail_v(path, false, vdd_v);
  fills["ASSERT_EDGE"] = edge_name(path.input_edge(launch_edge));
  fills["POINT_MEASURES"] = flop_point_measures(path, {{launch_edge, "assert_s"}});
  return fill_template(deck, inputs.template_text, fills);
}

}  // namespace ct
