// ---------------------------------------------------------------------------
// constraint_deck.h - writes the setup and hold decks of a flop pin
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "deck/load_delay_deck.h"

namespace ct {

// What a constraint deck searches, in the deck's units
struct ConstraintDeckSearch {
  double window_low_ns = 0;
  double window_high_ns = 0;  // also the shortest lead of data before capture
  int bisection_steps = 0;    // of the first window
  double pushout_pct = 0;
  double q_load_pf = 0;
  int max_window_widenings = 0;
  int max_reference_moves = 0;
};

// One (related_pin_transition, constrained_pin_transition) point and the
// searches it runs
struct ConstraintDeckPoint {
  double clock_slew_ns = 0;
  double data_slew_ns = 0;
  bool pushout = true;
  bool pass_fail = true;
};

// cell.state is the flop's rising_edge state whose data pin is searched:
// its side levels hold the other pins where that pin is captured. cell's
// slews_ns and loads_pf are not read.
struct ConstraintDeckInputs {
  LoadDelayDeckInputs cell;
  std::string timing_type;  // setup_rising | hold_rising
  bool data_rises = true;   // rise_constraint; fall_constraint when false
  ConstraintDeckSearch search;
};

// Stored and captured levels of one search: setup captures the level the
// data edge moves to, hold the level it leaves
struct ConstraintLevels {
  bool data_captured = false;
  bool iq_captured = false;
  bool q_captured = false;
};
ConstraintLevels constraint_levels(const ArcState& state, const std::string& timing_type, bool data_rises);

// decks/constraint.sp filled. Throws ct::Error "constraint deck: ..." on a
// state that is no rising_edge state with a data pin, a timing_type other
// than setup_rising or hold_rising, no point, a slew that is not positive, a
// point running neither search, a window or step count out of range, and on
// everything the load-delay writer refuses.
std::string write_constraint_deck(const ConstraintDeckInputs& inputs, const std::vector<ConstraintDeckPoint>& points);

// decks/constraint_direct.sp filled: one run per (offset_ns, load_pf) at one
// point and the settle time of `window_doublings`. Throws as above, and on
// no run, a negative load or doublings out of range.
std::string write_constraint_direct_deck(const ConstraintDeckInputs& inputs, const ConstraintDeckPoint& point,
                                         int window_doublings,
                                         const std::vector<std::pair<double, double>>& runs);

}  // namespace ct
