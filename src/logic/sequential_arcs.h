// ---------------------------------------------------------------------------
// sequential_arcs.h - clock-to-Q and clear arcs of a flop
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "core/types.h"
#include "logic/function.h"

namespace ct {

// A flop as its ff group gives it: the clock, the next_state of the data
// inputs and IQ, and the clear (nullptr when the flop has none)
struct FlopFunctions {
  std::string clocked_on;
  const Function* next_state = nullptr;
  const Function* clear = nullptr;
};

// Timing groups of a flop output whose function is IQ or IQ_N, over
// `input_pins` (the cell's pin order): first the rising_edge group of the
// clock (non_unate, one state), then one clear group for each pin of the
// clear, in pin order. The state of each names the data pin that sets the
// stored value: the first pin of next_state for which some levels of the
// other next_state inputs make next_state follow it (or its inverse)
// whatever IQ holds, those levels counting up from all low. Clear pins are
// held where the clear is not asserted, the first such levels counting up.
// Throws ct::Error on an output function other than IQ or IQ_N (or their
// inverse), a next_state that no single pin sets, a clear that is always or
// never asserted, or a clear pin whose edge alone cannot assert it.
std::vector<ArcGroup> enumerate_sequential_arcs(const std::string& output_pin, const Function& output_function,
                                                const FlopFunctions& flop,
                                                const std::vector<std::string>& input_pins);

// IQ level that a rising_edge arc's clock pulses store, in order: the first
// pulse only sets the state, the second and third are measured
struct ClockPulse {
  bool stored_iq = false;
  bool measured = false;
};
std::vector<ClockPulse> clock_q_pulses();

// Output level for a stored IQ
bool output_level(const ArcState& state, bool stored_iq);

}  // namespace ct
