// ---------------------------------------------------------------------------
// path_deck.cpp - writes the chained-netlist deck of a timed path
// ---------------------------------------------------------------------------
#include "paths/path_deck.h"

#include <cctype>

#include <fmt/format.h>

#include "deck/deck_text.h"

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

std::string point_measures(const TimedPath& path) {
  std::string text;
  for (std::size_t index = 0; index < path.points.size(); ++index) {
    const PathPoint& point = path.points[index];
    const std::size_t number = index + 1;
    const std::string on_rise = edge_name(point.edge_on_rise);
    const std::string on_fall = edge_name(opposite(point.edge_on_rise));
    auto upper = [](std::string text) {
      for (char& c : text) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
      return text;
    };
    text += fmt::format("    * point {}: {} ({})\n", number, point.pin, point.spice_node);
    text += fmt::format(
        "    meas tran on_rise_{0} TRIG v({1}) VAL=$&input_rise_v RISE=1 TARG v({2}) VAL=$&output_{3}_v {4}=1\n",
        number, path.spec.from_port, point.spice_node, on_rise, upper(on_rise));
    text += fmt::format(
        "    meas tran on_fall_{0} TRIG v({1}) VAL=$&input_fall_v FALL=1 TARG v({2}) VAL=$&output_{3}_v {4}=1\n",
        number, path.spec.from_port, point.spice_node, on_fall, upper(on_fall));
    text += fmt::format("    let on_rise_{0}_ns = on_rise_{0} * 1e9\n    let on_fall_{0}_ns = on_fall_{0} * 1e9\n", number);
  }
  return text;
}

std::string point_fields(const TimedPath& path) {
  std::string text;
  for (std::size_t number = 1; number <= path.points.size(); ++number)
    text += fmt::format("{0}on_rise_{1}_ns=$&on_rise_{1}_ns on_fall_{1}_ns=$&on_fall_{1}_ns", number > 1 ? " " : "",
                        number);
  return text;
}

}  // namespace

std::vector<std::string> path_ct_keys(const TimedPath& path) {
  std::vector<std::string> keys = {"slew_ns", "load_pf"};
  for (std::size_t number = 1; number <= path.points.size(); ++number) {
    keys.push_back(fmt::format("on_rise_{}_ns", number));
    keys.push_back(fmt::format("on_fall_{}_ns", number));
  }
  keys.push_back("half_period_ns");
  keys.push_back("window_doublings");
  return keys;
}

std::string write_path_deck(const PathDeckInputs& inputs) {
  const TimedPath& path = inputs.path;
  check_thresholds("path", inputs.header, true);
  check_window_settings("path", inputs.settings);
  check_positive_values("path", "slews_ns", inputs.slews_ns);
  check_positive_values("path", "loads_pf", inputs.loads_pf);
  if (!(inputs.corner.vdd_v > 0)) throw Error(fmt::format("path deck: vdd_v = {}", inputs.corner.vdd_v));
  if (inputs.corner.process.empty()) throw Error("path deck: corner " + inputs.corner.name + " has no process");
  if (path.stages.empty() || path.points.empty()) throw Error("path deck: path " + path.spec.name + " has no stage");

  // Netlists of the cells
  std::string includes;
  for (const std::string& cell : path.cells()) {
    auto netlist = inputs.netlist_paths.find(cell);
    if (netlist == inputs.netlist_paths.end() || netlist->second.empty())
      throw Error("path deck: no netlist of " + cell);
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

  const Edge end_on_rise = path.points.back().edge_on_rise;
  const LibertyHeader& header = inputs.header;
  const LoadDelaySettings& settings = inputs.settings;
  const std::map<std::string, std::string> fills = {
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
      {"INPUT_THRESHOLD_PCT_RISE", spice_number(header.input_threshold_pct_rise)},
      {"INPUT_THRESHOLD_PCT_FALL", spice_number(header.input_threshold_pct_fall)},
      {"OUTPUT_THRESHOLD_PCT_RISE", spice_number(header.output_threshold_pct_rise)},
      {"OUTPUT_THRESHOLD_PCT_FALL", spice_number(header.output_threshold_pct_fall)},
      {"SLEW_LOWER_THRESHOLD_PCT_RISE", spice_number(header.slew_lower_threshold_pct_rise)},
      {"SLEW_UPPER_THRESHOLD_PCT_RISE", spice_number(header.slew_upper_threshold_pct_rise)},
      {"SLEW_LOWER_THRESHOLD_PCT_FALL", spice_number(header.slew_lower_threshold_pct_fall)},
      {"SLEW_UPPER_THRESHOLD_PCT_FALL", spice_number(header.slew_upper_threshold_pct_fall)},
      {"SLEW_DERATE_FROM_LIBRARY", spice_number(header.slew_derate_from_library)},
      {"EDGE_START_NS", spice_number(settings.edge_start_ns)},
      {"HALF_PERIOD_BASE_NS", spice_number(settings.half_period_base_ns)},
      {"HALF_PERIOD_PER_SLEW", spice_number(settings.half_period_per_slew)},
      {"HALF_PERIOD_NS_PER_PF", spice_number(settings.half_period_ns_per_pf)},
      {"MAX_STEP_PER_SLEW", spice_number(settings.max_step_per_slew)},
      {"MAX_STEP_PS", spice_number(settings.max_step_ps)},
      {"SETTLE_PCT_OF_VDD", spice_number(settings.settle_pct_of_vdd)},
      {"MAX_WINDOW_DOUBLINGS", spice_number(settings.max_window_doublings)},
      {"SLEWS_NS", spice_list(inputs.slews_ns)},
      {"LOADS_PF", spice_list(inputs.loads_pf)},
      {"ON_RISE_RAIL", end_on_rise == Edge::rise ? "vdd" : "0"},
      {"ON_FALL_RAIL", end_on_rise == Edge::rise ? "0" : "vdd"},
      {"POINT_MEASURES", point_measures(path)},
      {"POINT_FIELDS", point_fields(path)},
  };
  return fill_template("path", inputs.template_text, fills);
}

}  // namespace ct
