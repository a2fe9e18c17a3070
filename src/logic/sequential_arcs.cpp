// ---------------------------------------------------------------------------
// sequential_arcs.cpp - clock-to-Q and clear arcs of a flop
// ---------------------------------------------------------------------------
#include "logic/sequential_arcs.h"

#include <algorithm>
#include <map>

namespace ct {

namespace {

using Levels = std::map<std::string, bool>;

// Levels of `pins` for a count, the first pin the most significant bit
Levels levels_of(const std::vector<std::string>& pins, std::size_t code) {
  Levels levels;
  for (std::size_t index = 0; index < pins.size(); ++index)
    levels[pins[index]] = (code >> (pins.size() - 1 - index)) & 1;
  return levels;
}

// Output level as a function of IQ; throws unless the function is IQ or
// IQ_N alone, inverted or not
bool output_inverted(const std::string& output_pin, const Function& function) {
  const std::vector<std::string>& pins = function.pins();
  if (pins.size() != 1 || (pins[0] != "IQ" && pins[0] != "IQ_N"))
    throw Error("flop output " + output_pin + " function \"" + function.text() + "\" is not IQ or IQ_N");
  const bool at_one = function.evaluate({{pins[0], pins[0] == "IQ"}});
  const bool at_zero = function.evaluate({{pins[0], pins[0] != "IQ"}});
  if (at_one == at_zero) throw Error("flop output " + output_pin + " function \"" + function.text() + "\" is constant");
  return !at_one;
}

}  // namespace

std::vector<ClockPulse> clock_q_pulses() { return {{false, false}, {true, true}, {false, true}}; }

bool output_level(const ArcState& state, bool stored_iq) { return stored_iq != state.output_inverted; }

std::vector<ArcGroup> enumerate_sequential_arcs(const std::string& output_pin, const Function& output_function,
                                                const FlopFunctions& flop,
                                                const std::vector<std::string>& input_pins) {
  if (!flop.next_state) throw Error("flop output " + output_pin + ": no next_state");
  const Function& next_state = *flop.next_state;
  const bool inverted = output_inverted(output_pin, output_function);
  auto is_input = [&](const std::string& pin) {
    return std::find(input_pins.begin(), input_pins.end(), pin) != input_pins.end();
  };
  if (!is_input(flop.clocked_on)) throw Error("flop clock " + flop.clocked_on + " is not an input");

  // Clear pins held where the clear is not asserted
  std::vector<std::string> clear_pins;
  Levels clear_inactive;
  if (flop.clear) {
    for (const auto& pin : input_pins)
      if (std::find(flop.clear->pins().begin(), flop.clear->pins().end(), pin) != flop.clear->pins().end())
        clear_pins.push_back(pin);
    bool found = false, ever_asserted = false;
    for (std::size_t code = 0; code < (std::size_t{1} << clear_pins.size()); ++code) {
      const Levels levels = levels_of(clear_pins, code);
      const bool asserted = flop.clear->evaluate(levels);
      ever_asserted = ever_asserted || asserted;
      if (!asserted && !found) {
        clear_inactive = levels;
        found = true;
      }
    }
    if (!found) throw Error("flop clear \"" + flop.clear->text() + "\" is asserted at every level");
    if (!ever_asserted) throw Error("flop clear \"" + flop.clear->text() + "\" is never asserted");
  }

  // Data pin and the levels of the other next_state inputs that capture it
  std::vector<std::string> data_inputs;
  for (const auto& pin : input_pins)
    if (pin != "IQ" && std::find(next_state.pins().begin(), next_state.pins().end(), pin) != next_state.pins().end())
      data_inputs.push_back(pin);
  for (const auto& pin : next_state.pins())
    if (pin != "IQ" && !is_input(pin)) throw Error("flop next_state names " + pin + ", which is not an input");
  std::string data_pin;
  Levels held;
  bool data_level_for_one = true;
  for (const auto& candidate : next_state.pins()) {
    if (candidate == "IQ" || !data_pin.empty()) continue;
    std::vector<std::string> others;
    for (const auto& pin : data_inputs)
      if (pin != candidate) others.push_back(pin);
    for (std::size_t code = 0; code < (std::size_t{1} << others.size()) && data_pin.empty(); ++code) {
      Levels levels = levels_of(others, code);
      bool follows = true, follows_inverse = true;
      for (bool stored : {false, true})
        for (bool level : {false, true}) {
          levels[candidate] = level;
          levels["IQ"] = stored;
          const bool next = next_state.evaluate(levels);
          follows = follows && next == level;
          follows_inverse = follows_inverse && next != level;
        }
      if (!follows && !follows_inverse) continue;
      data_pin = candidate;
      data_level_for_one = follows;
      held = levels_of(others, code);
    }
  }
  if (data_pin.empty())
    throw Error("flop next_state \"" + next_state.text() + "\" is set by no single input at any levels of the others");

  // Side levels in pin order: next_state inputs where the data pin is
  // captured, clear pins released, any other input low
  auto side_levels = [&](const std::string& related) {
    SideLevels side;
    for (const auto& pin : input_pins) {
      if (pin == flop.clocked_on || pin == data_pin || pin == related) continue;
      if (held.count(pin))
        side.emplace_back(pin, held.at(pin));
      else if (clear_inactive.count(pin))
        side.emplace_back(pin, clear_inactive.at(pin));
      else
        side.emplace_back(pin, false);
    }
    return side;
  };

  ArcState clock_state;
  clock_state.related_pin = flop.clocked_on;
  clock_state.output_pin = output_pin;
  clock_state.sense = TimingSense::non_unate;
  clock_state.timing_type = "rising_edge";
  clock_state.clock_pin = flop.clocked_on;
  clock_state.data_pin = data_pin;
  clock_state.data_level_for_one = data_level_for_one;
  clock_state.output_inverted = inverted;
  clock_state.side = side_levels(flop.clocked_on);
  std::vector<ArcGroup> groups;
  groups.push_back({flop.clocked_on, output_pin, TimingSense::non_unate, {clock_state}});

  // One clear arc a clear pin, the others released
  for (const auto& pin : clear_pins) {
    Levels levels = clear_inactive;
    levels[pin] = !levels[pin];
    if (!flop.clear->evaluate(levels))
      throw Error("flop clear \"" + flop.clear->text() + "\": pin " + pin + " alone does not assert it");
    ArcState state = clock_state;
    state.related_pin = pin;
    state.timing_type = "clear";
    state.related_asserts_high = levels[pin];
    state.side = side_levels(pin);
    // Clearing stores IQ = 0: the output moves from its level at 1 to its level at 0
    const bool output_rises = !output_level(state, true) && output_level(state, false);
    state.sense = output_rises == state.related_asserts_high ? TimingSense::positive_unate
                                                              : TimingSense::negative_unate;
    groups.push_back({pin, output_pin, state.sense, {state}});
  }
  return groups;
}

}  // namespace ct
