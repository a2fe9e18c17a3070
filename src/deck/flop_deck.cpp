// ---------------------------------------------------------------------------
// flop_deck.cpp - writes the clock-to-Q and clear decks of a flop
// ---------------------------------------------------------------------------
#include "deck/flop_deck.h"

#include <map>

#include <fmt/format.h>

#include "deck/deck_text.h"

namespace ct {

namespace {

const char* edge_of(bool rises) { return rises ? "rise" : "fall"; }
// Transitions run lower -> upper on a rising output, upper -> lower on a falling one
const char* from_of(bool rises) { return rises ? "lower" : "upper"; }
const char* to_of(bool rises) { return rises ? "upper" : "lower"; }

// What both flop decks share, and the clock and data pins they drive
std::map<std::string, std::string> flop_fills(const std::string& deck, const LoadDelayDeckInputs& inputs,
                                              const std::vector<std::string>& driven) {
  const ArcState& state = inputs.state;
  if (state.clock_pin.empty() || state.data_pin.empty())
    throw Error(deck + " deck: state " + state.related_pin + " -> " + state.output_pin + " names no clock or data pin");
  std::map<std::string, std::string> fills = cell_deck_fills(deck, inputs, driven);
  fills["CLOCK"] = state.clock_pin;
  fills["DATA"] = state.data_pin;
  return fills;
}

std::string level_v(bool level, double vdd_v) { return level ? spice_number(vdd_v) : "0"; }

}  // namespace

std::vector<std::string> flop_table_names(const ArcState& state) {
  auto delay = [](bool rises) { return std::string(rises ? "cell_rise" : "cell_fall"); };
  auto transition = [](bool rises) { return std::string(rises ? "rise_transition" : "fall_transition"); };
  if (state.timing_type == "rising_edge") {
    const std::vector<ClockPulse> pulses = clock_q_pulses();
    std::vector<std::string> names;
    for (std::size_t index = 1; index < pulses.size(); ++index) {
      const bool rises = output_level(state, pulses[index].stored_iq);
      names.push_back(delay(rises));
      names.push_back(transition(rises));
    }
    return names;
  }
  if (state.timing_type == "clear") {
    const bool rises = output_level(state, false);
    return {delay(rises), transition(rises)};
  }
  throw Error("flop deck: state " + state.related_pin + " -> " + state.output_pin + " has timing_type " +
              state.timing_type + ", not rising_edge or clear");
}

void check_clock_pulses(const std::string& deck, const std::vector<ClockPulse>& pulses, const std::string& output_pin) {
  if (pulses.size() != 3 || pulses[0].measured || !pulses[1].measured || !pulses[2].measured)
    throw Error(deck + " deck: three clock pulses are written, the first storing and the other two measured");
  for (std::size_t index = 1; index < pulses.size(); ++index)
    if (pulses[index].stored_iq == pulses[index - 1].stored_iq)
      throw Error(fmt::format("{} deck: pulse {} stores IQ = {}, the value already stored, so {} has no edge", deck,
                              index, pulses[index].stored_iq ? 1 : 0, output_pin));
}

std::string write_clock_q_deck(const LoadDelayDeckInputs& inputs, const std::vector<ClockPulse>& pulses) {
  const ArcState& state = inputs.state;
  if (state.timing_type != "rising_edge" || state.related_pin != state.clock_pin)
    throw Error("clock_q deck: state " + state.related_pin + " -> " + state.output_pin +
                " is no rising_edge arc of its clock");
  check_clock_pulses("clock_q", pulses, state.output_pin);

  std::map<std::string, std::string> fills =
      flop_fills("clock_q", inputs, {state.clock_pin, state.data_pin, state.output_pin});
  const double vdd_v = inputs.corner.vdd_v;
  for (std::size_t index = 0; index < pulses.size(); ++index) {
    const bool stored = pulses[index].stored_iq;
    const std::string suffix = std::to_string(index);
    fills["STORED_" + suffix] = stored ? "1" : "0";
    fills["DATA_" + suffix + "_V"] = level_v(stored == state.data_level_for_one, vdd_v);
    fills["RAIL_" + suffix + "_V"] = level_v(output_level(state, stored), vdd_v);
    if (index == 0) continue;
    const bool rises = output_level(state, stored);
    fills["EDGE_" + suffix] = edge_of(rises);
    fills["FROM_" + suffix] = from_of(rises);
    fills["TO_" + suffix] = to_of(rises);
  }
  const std::vector<std::string> tables = flop_table_names(state);
  fills["DELAY_1"] = tables[0];
  fills["TRANSITION_1"] = tables[1];
  fills["DELAY_2"] = tables[2];
  fills["TRANSITION_2"] = tables[3];
  return fill_template("clock_q", inputs.template_text, fills);
}

std::string write_clear_deck(const LoadDelayDeckInputs& inputs) {
  const ArcState& state = inputs.state;
  if (state.timing_type != "clear" || state.related_pin == state.clock_pin || state.related_pin == state.data_pin)
    throw Error("clear deck: state " + state.related_pin + " -> " + state.output_pin +
                " is no clear arc of a pin other than the clock and data");
  std::map<std::string, std::string> fills =
      flop_fills("clear", inputs, {state.clock_pin, state.data_pin, state.related_pin, state.output_pin});
  const double vdd_v = inputs.corner.vdd_v;
  const bool rises = output_level(state, false);
  if (rises == output_level(state, true)) throw Error("clear deck: the output does not move when IQ is cleared");
  const std::vector<std::string> tables = flop_table_names(state);
  fills["DATA_STORE_V"] = level_v(state.data_level_for_one, vdd_v);
  fills["RELEASED_V"] = level_v(!state.related_asserts_high, vdd_v);
  fills["ASSERTED_V"] = level_v(state.related_asserts_high, vdd_v);
  fills["STORED_RAIL_V"] = level_v(output_level(state, true), vdd_v);
  fills["CLEARED_RAIL_V"] = level_v(rises, vdd_v);
  fills["ASSERT_EDGE"] = edge_of(state.related_asserts_high);
  fills["OUTPUT_EDGE"] = edge_of(rises);
  fills["FROM"] = from_of(rises);
  fills["TO"] = to_of(rises);
  fills["DELAY"] = tables[0];
  fills["TRANSITION"] = tables[1];
  return fill_template("clear", inputs.template_text, fills);
}

}  // namespace ct
