// ---------------------------------------------------------------------------
// input_cap_deck.cpp - writes the input-capacitance deck of one pin
// ---------------------------------------------------------------------------
#include "deck/input_cap_deck.h"

#include <cmath>
#include <map>
#include <set>

#include <fmt/format.h>

#include "deck/deck_text.h"

namespace ct {

namespace {

std::string number(double value) { return spice_number(value); }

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
  check_thresholds("input_cap", inputs.header, false);
  check_settings(settings);
  const int steps = bisection_steps(settings.low_ff, settings.high_ff, settings.resolution_ff);
  if (!(inputs.corner.vdd_v > 0)) throw Error(fmt::format("input_cap deck: vdd_v = {}", inputs.corner.vdd_v));
  if (inputs.corner.process.empty()) throw Error("input_cap deck: corner " + inputs.corner.name + " has no process");
  if (inputs.cell.empty() || inputs.netlist_path.empty() || inputs.model_lib_path.empty())
    throw Error("input_cap deck: cell, netlist or model library not given");

  // The state's output is left open with the cell's other outputs
  if (state.output_pin.empty()) throw Error("input_cap deck: the state names no output");
  std::vector<std::string> open_outputs = {state.output_pin};
  open_outputs.insert(open_outputs.end(), inputs.open_outputs.begin(), inputs.open_outputs.end());
  const PortSources sources = port_sources("input_cap", inputs.cell, inputs.ports, inputs.corner.vdd_v, state.side,
                                           {state.related_pin}, open_outputs);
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
      {"SIDE_NOTE", inputs.side_note.empty() ? "in which " + state.output_pin + " switches" : inputs.side_note},
      {"CORNER", inputs.corner.name},
      {"SECTION", inputs.corner.process},
      {"VDD", number(inputs.corner.vdd_v)},
      {"TEMP", number(inputs.corner.temperature_c)},
      {"MODEL_LIB", inputs.model_lib_path},
      {"NETLIST", inputs.netlist_path},
      {"SUPPLY_SOURCES", sources.supplies},
      {"SIDE_SOURCES", sources.sides.empty() ? "* (none)\n" : sources.sides},
      {"OPEN_OUTPUTS", sources.open},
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
  return fill_template("input_cap", inputs.template_text, fills);
}

}  // namespace ct
