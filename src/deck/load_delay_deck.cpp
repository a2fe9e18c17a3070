// ---------------------------------------------------------------------------
// load_delay_deck.cpp - writes the load-delay deck of one arc state
// ---------------------------------------------------------------------------
#include "deck/load_delay_deck.h"

#include <map>
#include <set>

#include <fmt/format.h>

#include "core/text_file.h"
#include "deck/deck_text.h"
#include "deck/flop_deck.h"

namespace ct {

std::vector<std::string> load_delay_table_names(const ArcState& state) {
  if (state.sequential()) return flop_table_names(state);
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

std::map<std::string, std::string> cell_deck_fills(const std::string& deck, const LoadDelayDeckInputs& inputs,
                                                   const std::vector<std::string>& driven) {
  const ArcState& state = inputs.state;
  check_thresholds(deck, inputs.header, true);
  check_window_settings(deck, inputs.settings);
  check_positive_values(deck, "slews_ns", inputs.slews_ns);
  check_positive_values(deck, "loads_pf", inputs.loads_pf);
  if (!(inputs.corner.vdd_v > 0)) throw Error(fmt::format("{} deck: vdd_v = {}", deck, inputs.corner.vdd_v));
  if (inputs.corner.process.empty()) throw Error(deck + " deck: corner " + inputs.corner.name + " has no process");
  if (inputs.cell.empty() || inputs.netlist_path.empty() || inputs.model_lib_path.empty())
    throw Error(deck + " deck: cell, netlist or model library not given");

  const PortSources sources =
      port_sources(deck, inputs.cell, inputs.ports, inputs.corner.vdd_v, state.side, driven, inputs.open_outputs);
  std::string instance = "X1";
  for (const std::string& port : inputs.ports) instance += " " + port;
  instance += " " + inputs.cell;

  std::map<std::string, std::string> fills = transient_fills(inputs.header, inputs.settings);
  fills.insert({
      {"CELL", inputs.cell},
      {"RELATED", state.related_pin},
      {"OUTPUT", state.output_pin},
      {"SENSE", liberty_name(state.sense)},
      {"WHEN", state.when()},
      {"CORNER", inputs.corner.name},
      {"SECTION", inputs.corner.process},
      {"VDD", spice_number(inputs.corner.vdd_v)},
      {"TEMP", spice_number(inputs.corner.temperature_c)},
      {"MODEL_LIB", inputs.model_lib_path},
      {"NETLIST", inputs.netlist_path},
      {"SUPPLY_SOURCES", sources.supplies},
      {"SIDE_SOURCES", sources.sides.empty() ? "* (none)\n" : sources.sides},
      {"OPEN_OUTPUTS", sources.open.empty() ? "(none)" : sources.open},
      {"INSTANCE", instance},
      {"SLEWS_NS", spice_list(inputs.slews_ns)},
      {"LOADS_PF", spice_list(inputs.loads_pf)},
  });
  return fills;
}

std::string write_load_delay_deck(const LoadDelayDeckInputs& inputs) {
  const ArcState& state = inputs.state;
  if (state.sequential())
    throw Error("load_delay deck: state " + state.related_pin + " -> " + state.output_pin + " is a " +
                state.timing_type + " arc, which the flop decks measure");
  const std::vector<std::string> tables = load_delay_table_names(state);
  std::map<std::string, std::string> fills =
      cell_deck_fills("load_delay", inputs, {state.related_pin, state.output_pin});

  // Output edges: positive_unate follows the input, negative_unate opposes it
  const bool positive = state.sense == TimingSense::positive_unate;
  const char* on_rise_edge = positive ? "rise" : "fall";
  const char* on_fall_edge = positive ? "fall" : "rise";
  // Transitions run lower -> upper on a rising output, upper -> lower on a falling one
  auto from = [](const char* edge) { return std::string(edge) == "rise" ? "lower" : "upper"; };
  auto to = [](const char* edge) { return std::string(edge) == "rise" ? "upper" : "lower"; };
  auto rail = [](const char* edge) { return std::string(edge) == "rise" ? "vdd" : "0"; };
  fills.insert({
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
  });
  return fill_template("load_delay", inputs.template_text, fills);
}

std::string read_deck_template(const std::string& path) {
  return read_text_file(path, "deck template");
}

}  // namespace ct
