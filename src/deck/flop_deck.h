// ---------------------------------------------------------------------------
// flop_deck.h - writes the clock-to-Q and clear decks of a flop
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "deck/load_delay_deck.h"
#include "logic/sequential_arcs.h"

namespace ct {

// Tables a flop deck measures, in CT-line order. rising_edge: the delay and
// transition of the second pulse's output edge, then of the third pulse's;
// clear: the cleared edge's delay and transition.
std::vector<std::string> flop_table_names(const ArcState& state);

// Throws ct::Error "DECK deck: ..." where the pulses are not three, the first
// is measured or a later one is not, or a measured pulse stores the value
// the pulse before it left, so that `output_pin` has no edge
void check_clock_pulses(const std::string& deck, const std::vector<ClockPulse>& pulses, const std::string& output_pin);

// decks/clock_q.sp filled for a rising_edge state with its three clock
// pulses. Throws ct::Error where the pulses are not three, the first is
// measured or a later one is not, or a measured pulse stores the value the
// pulse before it left (no output edge); and on everything the load-delay
// writer refuses.
std::string write_clock_q_deck(const LoadDelayDeckInputs& inputs, const std::vector<ClockPulse>& pulses);

// decks/clear.sp filled for a clear state; throws as the load-delay writer does
std::string write_clear_deck(const LoadDelayDeckInputs& inputs);

}  // namespace ct
