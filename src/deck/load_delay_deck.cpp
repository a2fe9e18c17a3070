// ---------------------------------------------------------------------------
// load_delay_deck.cpp - writes the load-delay deck of one arc state
// ---------------------------------------------------------------------------
#include "deck/load_delay_deck.h"

#include <cmath>
#include <map>
#include <set>

#include <fmt/format.h>

#include "core/text_file.h"

namespace ct {

namespace {

// Shortest text that reads back to the same double
std::string number(double value) { return fmt::format("{}", value); }

bool is_supply(const std::string& port) {
  return port == "VPWR" || port == "VPB" || port == "VGND" || port == "VNB";
}

void check_pct(const char* name, double pct) {
  if (!(pct > 0 && pct < 100)) throw Error(fmt::format("load_delay deck: {} = {} is outside (0, 100)", name, pct));
}

void check_grid(const char* name, const std::vector<double>& values) {
  if (values.empty()) throw Error(fmt::format("load_delay deck: no {}", name));
  for (double value : values)
    if (!(std::isfinite(value) && value > 0))
      throw Error(fmt::format("load_delay deck: {} value {} is not positive", name, value));
}

void check_header(const LibertyHeader& header) {
  check_pct("input_threshold_pct_rise", header.input_threshold_pct_rise);
  check_pct("input_threshold_pct_fall", header.input_threshold_pct_fall);
  check_pct("output_threshold_pct_rise", header.output_threshold_pct_rise);
  check_pct("output_threshold_pct_fall", header.output_threshold_pct_fall);
  check_pct("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise);
  check_pct("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise);
  check_pct("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall);
  check_pct("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall);
  if (header.slew_lower_threshold_pct_rise >= header.slew_upper_threshold_pct_rise ||
      header.slew_lower_threshold_pct_fall >= header.slew_upper_threshold_pct_fall)
    throw Error("load_delay deck: slew lower threshold is not below the upper one");
  if (!(header.slew_derate_from_library > 0 && header.slew_derate_from_library <= 1))
    throw Error(fmt::format("load_delay deck: slew_derate_from_library = {} is outside (0, 1]",
                            header.slew_derate_from_library));
}

void check_settings(const LoadDelaySettings& settings) {
  auto positive = [](const char* name, double value) {
    if (!(std::isfinite(value) && value > 0))
      throw Error(fmt::format("load_delay deck: {} = {} is not positive", name, value));
  };
  if (!(std::isfinite(settings.edge_start_ns) && settings.edge_start_ns >= 0))
    throw Error(fmt::format("load_delay deck: edge_start_ns = {} is negative", settings.edge_start_ns));
  positive("half_period_base_ns", settings.half_period_base_ns);
  positive("half_period_per_slew", settings.half_period_per_slew);
  positive("half_period_ns_per_pf", settings.half_period_ns_per_pf);
  positive("max_step_per_slew", settings.max_step_per_slew);
  positive("max_step_ps", settings.max_step_ps);
  positive("settle_pct_of_vdd", settings.settle_pct_of_vdd);
  if (settings.max_window_doublings < 0 || settings.max_window_doublings > kMaxWindowDoublings)
    throw Error(fmt::format("load_delay deck: max_window_doublings = {} is outside [0, {}]",
                            settings.max_window_doublings, kMaxWindowDoublings));
}

// Voltage source of every port that is not a cell pin of the arc; the other
// outputs get none and are listed in `open`
void port_sources(const LoadDelayDeckInputs& inputs, std::string& supplies, std::string& sides,
                  std::string& open) {
  const ArcState& state = inputs.state;
  std::map<std::string, bool> side_level;
  for (const auto& [pin, level] : state.side) {
    if (pin == state.related_pin || pin == state.output_pin || is_supply(pin))
      throw Error("load_delay deck: side input " + pin + " is also the related, output or a supply pin");
    if (!side_level.emplace(pin, level).second) throw Error("load_delay deck: side input " + pin + " given twice");
  }
  std::set<std::string> open_outputs;
  for (const std::string& pin : inputs.open_outputs) {
    if (pin == state.output_pin || pin == state.related_pin || side_level.count(pin) || is_supply(pin))
      throw Error("load_delay deck: open output " + pin + " is also the related, output, a side or a supply pin");
    if (!open_outputs.insert(pin).second) throw Error("load_delay deck: open output " + pin + " given twice");
  }
  std::set<std::string> seen;
  for (const std::string& port : inputs.ports) {
    if (!seen.insert(port).second) throw Error("load_delay deck: port " + port + " listed twice");
    if (port == state.related_pin || port == state.output_pin) continue;
    if (open_outputs.count(port)) {
      open += (open.empty() ? "" : " ") + port;
      continue;
    }
    std::string volts;
    if (port == "VPWR" || port == "VPB") volts = number(inputs.corner.vdd_v);
    else if (port == "VGND" || port == "VNB") volts = "0";
    if (!volts.empty()) {
      supplies += fmt::format("V{} {} 0 {}\n", port, port, volts);
      continue;
    }
    auto side = side_level.find(port);
    if (side == side_level.end())
      throw Error("load_delay deck: port " + port + " of " + inputs.cell +
                  " is neither the related pin, the output, a side input, an open output nor a supply");
    sides += fmt::format("V{} {} 0 {}\n", port, port, side->second ? number(inputs.corner.vdd_v) : "0");
  }
  for (const char* pin : {state.related_pin.c_str(), state.output_pin.c_str()})
    if (!seen.count(pin)) throw Error(fmt::format("load_delay deck: pin {} is not a port of {}", pin, inputs.cell));
  for (const auto& [pin, level] : side_level)
    if (!seen.count(pin)) throw Error("load_delay deck: side input " + pin + " is not a port of " + inputs.cell);
  for (const auto& pin : open_outputs)
    if (!seen.count(pin)) throw Error("load_delay deck: open output " + pin + " is not a port of " + inputs.cell);
}

std::string join(const std::vector<double>& values) {
  std::string text;
  for (double value : values) text += (text.empty() ? "" : " ") + number(value);
  return text;
}

}  // namespace

std::vector<std::string> load_delay_table_names(const ArcState& state) {
  if (state.sense == TimingSense::positive_unate)
    return {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
  if (state.sense == TimingSense::negative_unate)
    return {"cell_fall", "fall_transition", "cell_rise", "rise_transition"};
  throw Error("load_delay deck: state " + state.related_pin + " -> " + state.output_pin +
              " is non_unate; a side state must make it positive or negative");
}

std::vector<std::string> load_delay_ct_keys(const ArcState& state) {
  std::vector<std::string> keys = {"slew_ns", "load_pf"};
  for (const std::string& table : load_delay_table_names(state)) keys.push_back(table + "_ns");
  keys.push_back("half_period_ns");
  keys.push_back("window_doublings");
  return keys;
}

std::string write_load_delay_deck(const LoadDelayDeckInputs& inputs) {
  const ArcState& state = inputs.state;
  const std::vector<std::string> tables = load_delay_table_names(state);
  check_header(inputs.header);
  check_settings(inputs.settings);
  check_grid("slews_ns", inputs.slews_ns);
  check_grid("loads_pf", inputs.loads_pf);
  if (!(inputs.corner.vdd_v > 0)) throw Error(fmt::format("load_delay deck: vdd_v = {}", inputs.corner.vdd_v));
  if (inputs.corner.process.empty()) throw Error("load_delay deck: corner " + inputs.corner.name + " has no process");
  if (inputs.cell.empty() || inputs.netlist_path.empty() || inputs.model_lib_path.empty())
    throw Error("load_delay deck: cell, netlist or model library not given");

  std::string supplies, sides, open;
  port_sources(inputs, supplies, sides, open);
  std::string instance = "X1";
  for (const std::string& port : inputs.ports) instance += " " + port;
  instance += " " + inputs.cell;

  // Output edges: positive_unate follows the input, negative_unate opposes it
  const bool positive = state.sense == TimingSense::positive_unate;
  const char* on_rise_edge = positive ? "rise" : "fall";
  const char* on_fall_edge = positive ? "fall" : "rise";
  // Transitions run lower -> upper on a rising output, upper -> lower on a falling one
  auto from = [](const char* edge) { return std::string(edge) == "rise" ? "lower" : "upper"; };
  auto to = [](const char* edge) { return std::string(edge) == "rise" ? "upper" : "lower"; };
  auto rail = [](const char* edge) { return std::string(edge) == "rise" ? "vdd" : "0"; };

  const LibertyHeader& header = inputs.header;
  const LoadDelaySettings& settings = inputs.settings;
  const std::map<std::string, std::string> fills = {
      {"CELL", inputs.cell},
      {"RELATED", state.related_pin},
      {"OUTPUT", state.output_pin},
      {"SENSE", liberty_name(state.sense)},
      {"WHEN", state.when()},
      {"CORNER", inputs.corner.name},
      {"SECTION", inputs.corner.process},
      {"VDD", number(inputs.corner.vdd_v)},
      {"TEMP", number(inputs.corner.temperature_c)},
      {"MODEL_LIB", inputs.model_lib_path},
      {"NETLIST", inputs.netlist_path},
      {"SUPPLY_SOURCES", supplies},
      {"SIDE_SOURCES", sides.empty() ? "* (none)\n" : sides},
      {"OPEN_OUTPUTS", open.empty() ? "(none)" : open},
      {"INSTANCE", instance},
      {"INPUT_THRESHOLD_PCT_RISE", number(header.input_threshold_pct_rise)},
      {"INPUT_THRESHOLD_PCT_FALL", number(header.input_threshold_pct_fall)},
      {"OUTPUT_THRESHOLD_PCT_RISE", number(header.output_threshold_pct_rise)},
      {"OUTPUT_THRESHOLD_PCT_FALL", number(header.output_threshold_pct_fall)},
      {"SLEW_LOWER_THRESHOLD_PCT_RISE", number(header.slew_lower_threshold_pct_rise)},
      {"SLEW_UPPER_THRESHOLD_PCT_RISE", number(header.slew_upper_threshold_pct_rise)},
      {"SLEW_LOWER_THRESHOLD_PCT_FALL", number(header.slew_lower_threshold_pct_fall)},
      {"SLEW_UPPER_THRESHOLD_PCT_FALL", number(header.slew_upper_threshold_pct_fall)},
      {"SLEW_DERATE_FROM_LIBRARY", number(header.slew_derate_from_library)},
      {"EDGE_START_NS", number(settings.edge_start_ns)},
      {"HALF_PERIOD_BASE_NS", number(settings.half_period_base_ns)},
      {"HALF_PERIOD_PER_SLEW", number(settings.half_period_per_slew)},
      {"HALF_PERIOD_NS_PER_PF", number(settings.half_period_ns_per_pf)},
      {"MAX_STEP_PER_SLEW", number(settings.max_step_per_slew)},
      {"MAX_STEP_PS", number(settings.max_step_ps)},
      {"SETTLE_PCT_OF_VDD", number(settings.settle_pct_of_vdd)},
      {"MAX_WINDOW_DOUBLINGS", number(settings.max_window_doublings)},
      {"SLEWS_NS", join(inputs.slews_ns)},
      {"LOADS_PF", join(inputs.loads_pf)},
      {"ON_RISE_EDGE", on_rise_edge},
      {"ON_RISE_FROM", from(on_rise_edge)},
      {"ON_RISE_TO", to(on_rise_edge)},
      {"ON_RISE_RAIL", rail(on_rise_edge)},
      {"ON_RISE_DELAY", tables[0]},
      {"ON_RISE_TRANSITION", tables[1]},
      {"ON_FALL_EDGE", on_fall_edge},
      {"ON_FALL_FROM", from(on_fall_edge)},
      {"ON_FALL_TO", to(on_fall_edge)},
      {"ON_FALL_RAIL", rail(on_fall_edge)},
      {"ON_FALL_DELAY", tables[2]},
      {"ON_FALL_TRANSITION", tables[3]},
  };

  // Substitute every {{NAME}}
  const std::string& text = inputs.template_text;
  std::string deck;
  std::size_t at = 0;
  while (true) {
    std::size_t open = text.find("{{", at);
    if (open == std::string::npos) break;
    std::size_t close = text.find("}}", open);
    if (close == std::string::npos) throw Error("load_delay deck: unclosed {{ in the template");
    const std::string name = text.substr(open + 2, close - open - 2);
    auto fill = fills.find(name);
    if (fill == fills.end()) throw Error("load_delay deck: unknown placeholder {{" + name + "}} in the template");
    deck += text.substr(at, open - at);
    std::string value = fill->second;
    // Multi-line fills end in a newline the template line already has
    if (!value.empty() && value.back() == '\n' && text.compare(close + 2, 1, "\n") == 0) value.pop_back();
    deck += value;
    at = close + 2;
  }
  deck += text.substr(at);
  if (deck.find("}}") != std::string::npos) throw Error("load_delay deck: stray }} in the template");
  if (deck.find(".control") == std::string::npos) throw Error("load_delay deck: template has no .control block");
  return deck;
}

std::string read_deck_template(const std::string& path) {
  return read_text_file(path, "deck template");
}

}  // namespace ct
