// ---------------------------------------------------------------------------
// input_cap_deck.cpp - writes the input-capacitance deck of one pin
// ---------------------------------------------------------------------------
#include "deck/input_cap_deck.h"

#include <cmath>
#include <map>
#include <set>

#include <fmt/format.h>

namespace ct {

namespace {

// Shortest text that reads back to the same double
std::string number(double value) { return fmt::format("{}", value); }

bool is_supply(const std::string& port) {
  return port == "VPWR" || port == "VPB" || port == "VGND" || port == "VNB";
}

void check_pct(const char* name, double pct) {
  if (!(pct > 0 && pct < 100)) throw Error(fmt::format("input_cap deck: {} = {} is outside (0, 100)", name, pct));
}

void check_header(const LibertyHeader& header) {
  check_pct("input_threshold_pct_rise", header.input_threshold_pct_rise);
  check_pct("input_threshold_pct_fall", header.input_threshold_pct_fall);
  check_pct("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise);
  check_pct("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise);
  check_pct("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall);
  check_pct("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall);
  if (header.slew_lower_threshold_pct_rise >= header.slew_upper_threshold_pct_rise ||
      header.slew_lower_threshold_pct_fall >= header.slew_upper_threshold_pct_fall)
    throw Error("input_cap deck: slew lower threshold is not below the upper one");
  if (!(header.slew_derate_from_library > 0 && header.slew_derate_from_library <= 1))
    throw Error(fmt::format("input_cap deck: slew_derate_from_library = {} is outside (0, 1]",
                            header.slew_derate_from_library));
}

void check_settings(const InputCapSettings& settings) {
  auto positive = [](const char* name, double value) {
    if (!(std::isfinite(value) && value > 0))
      throw Error(fmt::format("input_cap deck: {} = {} is not positive", name, value));
  };
  positive("slew_ns", settings.slew_ns);
  positive("source_resistance_ohm", settings.source_resistance_ohm);
  positive("low_ff", settings.low_ff);
  positive("high_ff", settings.high_ff);
  positive("resolution_ff", settings.resolution_ff);
  if (settings.low_ff >= settings.high_ff)
    throw Error(fmt::format("input_cap deck: low_ff = {} is not below high_ff = {}", settings.low_ff,
                            settings.high_ff));
}

// Sources of the supplies and side inputs. The outputs get none and are
// listed in `open`, in port order.
void port_sources(const InputCapDeckInputs& inputs, std::string& supplies, std::string& sides, std::string& open) {
  const ArcState& state = inputs.state;
  if (state.related_pin.empty() || state.output_pin.empty())
    throw Error("input_cap deck: the state names no measured pin or no output");
  if (state.related_pin == state.output_pin || is_supply(state.related_pin) || is_supply(state.output_pin))
    throw Error("input_cap deck: pin " + state.related_pin + " and output " + state.output_pin +
                " must be two signal pins");

  std::map<std::string, bool> side_level;
  for (const auto& [pin, level] : state.side) {
    if (pin == state.related_pin || pin == state.output_pin || is_supply(pin))
      throw Error("input_cap deck: side input " + pin + " is also the measured pin, the output or a supply");
    if (!side_level.emplace(pin, level).second) throw Error("input_cap deck: side input " + pin + " given twice");
  }
  std::set<std::string> open_outputs = {state.output_pin};
  for (const std::string& pin : inputs.open_outputs) {
    if (pin == state.output_pin || pin == state.related_pin || side_level.count(pin) || is_supply(pin))
      throw Error("input_cap deck: open output " + pin +
                  " is also the measured pin, the state's output, a side input or a supply");
    if (!open_outputs.insert(pin).second) throw Error("input_cap deck: open output " + pin + " given twice");
  }

  std::set<std::string> seen;
  for (const std::string& port : inputs.ports) {
    if (!seen.insert(port).second) throw Error("input_cap deck: port " + port + " listed twice");
    if (port == state.related_pin) continue;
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
      throw Error("input_cap deck: port " + port + " of " + inputs.cell +
                  " is neither the measured pin, an output, a side input nor a supply");
    sides += fmt::format("V{} {} 0 {}\n", port, port, side->second ? number(inputs.corner.vdd_v) : "0");
  }

  if (!seen.count(state.related_pin))
    throw Error("input_cap deck: pin " + state.related_pin + " is not a port of " + inputs.cell);
  for (const auto& [pin, level] : side_level)
    if (!seen.count(pin)) throw Error("input_cap deck: side input " + pin + " is not a port of " + inputs.cell);
  for (const std::string& pin : open_outputs)
    if (!seen.count(pin)) throw Error("input_cap deck: output " + pin + " is not a port of " + inputs.cell);
}

// Substitute every {{NAME}} of the template
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& fills) {
  std::string deck;
  std::size_t at = 0;
  while (true) {
    const std::size_t open = text.find("{{", at);
    if (open == std::string::npos) break;
    const std::size_t close = text.find("}}", open);
    if (close == std::string::npos) throw Error("input_cap deck: unclosed {{ in the template");
    const std::string name = text.substr(open + 2, close - open - 2);
    auto fill = fills.find(name);
    if (fill == fills.end()) throw Error("input_cap deck: unknown placeholder {{" + name + "}} in the template");
    deck += text.substr(at, open - at);
    std::string value = fill->second;
    // Multi-line fills end in a newline the template line already has
    if (!value.empty() && value.back() == '\n' && text.compare(close + 2, 1, "\n") == 0) value.pop_back();
    deck += value;
    at = close + 2;
  }
  deck += text.substr(at);
  if (deck.find("}}") != std::string::npos) throw Error("input_cap deck: stray }} in the template");
  if (deck.find(".control") == std::string::npos) throw Error("input_cap deck: template has no .control block");
  return deck;
}

}  // namespace

int bisection_steps(double low, double high, double resolution) {
  if (!(std::isfinite(low) && std::isfinite(high) && std::isfinite(resolution)))
    throw Error(fmt::format("bisection window [{}, {}] or resolution {} is not finite", low, high, resolution));
  if (!(resolution > 0)) throw Error(fmt::format("bisection resolution {} is not positive", resolution));
  if (!(low < high)) throw Error(fmt::format("bisection window [{}, {}] is empty", low, high));

  // Halving is exact in binary, so a resolution at a power of two is met
  // on the spot and not one step later
  double width = high - low;
  int steps = 0;
  while (width > resolution) {
    width /= 2;
    ++steps;
  }
  return steps;
}

std::vector<std::string> input_cap_ct_keys() {
  return {"edge_rise", "step", "cap_ff", "t_cell_ps", "t_cap_ps", "charge_ff", "low_ff", "high_ff"};
}

std::size_t input_cap_ct_lines(const InputCapSettings& settings) {
  const int steps = bisection_steps(settings.low_ff, settings.high_ff, settings.resolution_ff);
  return 2 * (2 + static_cast<std::size_t>(steps));
}

std::string write_input_cap_deck(const InputCapDeckInputs& inputs) {
  const ArcState& state = inputs.state;
  const InputCapSettings& settings = inputs.settings;
  check_header(inputs.header);
  check_settings(settings);
  const int steps = bisection_steps(settings.low_ff, settings.high_ff, settings.resolution_ff);
  if (!(inputs.corner.vdd_v > 0)) throw Error(fmt::format("input_cap deck: vdd_v = {}", inputs.corner.vdd_v));
  if (inputs.corner.process.empty()) throw Error("input_cap deck: corner " + inputs.corner.name + " has no process");
  if (inputs.cell.empty() || inputs.netlist_path.empty() || inputs.model_lib_path.empty())
    throw Error("input_cap deck: cell, netlist or model library not given");

  std::string supplies, sides, open;
  port_sources(inputs, supplies, sides, open);
  std::string instance = "X1";
  for (const std::string& port : inputs.ports) instance += " " + port;
  instance += " " + inputs.cell;

  const LibertyHeader& header = inputs.header;
  const std::string when = state.when();
  const std::map<std::string, std::string> fills = {
      {"CELL", inputs.cell},
      {"PIN", state.related_pin},
      {"OUTPUT", state.output_pin},
      {"WHEN", when.empty() ? "(none)" : when},
      {"CORNER", inputs.corner.name},
      {"SECTION", inputs.corner.process},
      {"VDD", number(inputs.corner.vdd_v)},
      {"TEMP", number(inputs.corner.temperature_c)},
      {"MODEL_LIB", inputs.model_lib_path},
      {"NETLIST", inputs.netlist_path},
      {"SUPPLY_SOURCES", supplies},
      {"SIDE_SOURCES", sides.empty() ? "* (none)\n" : sides},
      {"OPEN_OUTPUTS", open},
      {"INSTANCE", instance},
      {"INPUT_THRESHOLD_PCT_RISE", number(header.input_threshold_pct_rise)},
      {"INPUT_THRESHOLD_PCT_FALL", number(header.input_threshold_pct_fall)},
      {"SLEW_LOWER_THRESHOLD_PCT_RISE", number(header.slew_lower_threshold_pct_rise)},
      {"SLEW_UPPER_THRESHOLD_PCT_RISE", number(header.slew_upper_threshold_pct_rise)},
      {"SLEW_LOWER_THRESHOLD_PCT_FALL", number(header.slew_lower_threshold_pct_fall)},
      {"SLEW_UPPER_THRESHOLD_PCT_FALL", number(header.slew_upper_threshold_pct_fall)},
      {"SLEW_DERATE_FROM_LIBRARY", number(header.slew_derate_from_library)},
      {"SLEW_NS", number(settings.slew_ns)},
      {"SOURCE_RESISTANCE_OHM", number(settings.source_resistance_ohm)},
      {"LOW_FF", number(settings.low_ff)},
      {"HIGH_FF", number(settings.high_ff)},
      {"RESOLUTION_FF", number(settings.resolution_ff)},
      {"BISECTION_STEPS", std::to_string(steps)},
  };
  return fill_template(inputs.template_text, fills);
}

}  // namespace ct
