// ---------------------------------------------------------------------------
// arcs.cpp - sensitising side states and their senses
// ---------------------------------------------------------------------------
#include "logic/arcs.h"

#include <algorithm>
#include <set>

namespace ct {

namespace {

// Check the inputs against the function
void check_inputs(const std::string& output_pin, const Function& function,
                  const std::vector<std::string>& input_pins) {
  std::string where = "output " + output_pin + " function \"" + function.text() + "\"";
  if (input_pins.size() > max_arc_inputs)
    throw Error(where + ": " + std::to_string(input_pins.size()) + " inputs, more than the " +
                std::to_string(max_arc_inputs) + " enumerated");
  std::set<std::string> seen;
  for (const auto& pin : input_pins)
    if (!seen.insert(pin).second) throw Error(where + ": input " + pin + " listed twice");
  for (const auto& pin : function.pins())
    if (!seen.count(pin)) throw Error(where + ": names pin " + pin + ", which is not an input of the cell");
}

}  // namespace

std::vector<ArcGroup> enumerate_arcs(const std::string& output_pin, const Function& function,
                                     const std::vector<std::string>& input_pins) {
  check_inputs(output_pin, function, input_pins);
  // Position of each function pin in the cell's input list
  std::vector<std::size_t> input_of_pin;
  for (const auto& pin : function.pins())
    input_of_pin.push_back(std::find(input_pins.begin(), input_pins.end(), pin) - input_pins.begin());

  std::vector<bool> input_levels(input_pins.size());
  std::vector<bool> pin_levels(function.pins().size());
  auto output_level = [&]() {
    for (std::size_t p = 0; p < pin_levels.size(); ++p) pin_levels[p] = input_levels[input_of_pin[p]];
    return function.evaluate_in_pin_order(pin_levels);
  };

  std::vector<ArcGroup> groups;
  for (std::size_t related = 0; related < input_pins.size(); ++related) {
    std::vector<std::size_t> side_inputs;
    for (std::size_t i = 0; i < input_pins.size(); ++i)
      if (i != related) side_inputs.push_back(i);

    // Sensitising states by sense
    std::vector<ArcState> positive, negative;
    const std::size_t state_count = std::size_t{1} << side_inputs.size();
    for (std::size_t code = 0; code < state_count; ++code) {
      for (std::size_t s = 0; s < side_inputs.size(); ++s)
        input_levels[side_inputs[s]] = (code >> (side_inputs.size() - 1 - s)) & 1;
      input_levels[related] = false;
      bool output_at_0 = output_level();
      input_levels[related] = true;
      bool output_at_1 = output_level();
      if (output_at_0 == output_at_1) continue;

      ArcState state;
      state.related_pin = input_pins[related];
      state.output_pin = output_pin;
      state.sense = output_at_1 ? TimingSense::positive_unate : TimingSense::negative_unate;
      for (std::size_t i : side_inputs) state.side.emplace_back(input_pins[i], input_levels[i]);
      (output_at_1 ? positive : negative).push_back(state);
    }

    // An input the output never depends on has no arc, so it gets no group.
    for (auto* states : {&positive, &negative}) {
      if (states->empty()) continue;
      ArcGroup group;
      group.related_pin = input_pins[related];
      group.output_pin = output_pin;
      group.sense = states->front().sense;
      group.states = *states;
      groups.push_back(group);
    }
  }
  return groups;
}

}  // namespace ct
