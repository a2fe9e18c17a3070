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
  int bisection_steps = 0;    // of the full window
  double pushout_pct = 0;
  double q_load_pf = 0;
  int max_window_widenings = 0;
  int max_reference_moves = 0;
  bool first_pushout = true;     // the first search of a point takes pushout, the second pass-fail
  double bracket_half_ns = 0.1;  // a bracket runs this far either side of its centre
  int bracket_steps = 8;         // bisection steps of a bracket and of an agreement window
};

// Where a search's first window lies: the full window, a bracket around an
// earlier point's result of the same search, around this point's first
// result (second search only), or around a given value
struct SearchCentre {
  enum class Kind { full_window, point_result, first_result, value };
  Kind kind = Kind::full_window;
  int point = 0;        // point_result
  double value_ns = 0;  // value
};

// The second search of a point: none, in full, or only where the hold
// agreement rule asks for it
enum class SecondSearch { none, full, agreement };

// One (related_pin_transition, constrained_pin_transition) point and the
// searches it runs
struct ConstraintDeckPoint {
  double clock_slew_ns = 0;
  double data_slew_ns = 0;
  SecondSearch second = SecondSearch::full;
  SearchCentre first_centre;
  SearchCentre second_centre;
};

ConstraintDeckPoint deck_point(double clock_slew_ns, double data_slew_ns, SecondSearch second = SecondSearch::full);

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
// window, bracket or step count out of range, a centre point that is not an
// earlier point running that search, a first search centred on its own
// result, and on everything the load-delay writer refuses.
std::string write_constraint_deck(const ConstraintDeckInputs& inputs, const std::vector<ConstraintDeckPoint>& points);

// decks/constraint_direct.sp filled: one run per (offset_ns, load_pf) at one
// point and the settle time of `window_doublings`. Throws as above, and on
// no run, a negative load or doublings out of range.
std::string write_constraint_direct_deck(const ConstraintDeckInputs& inputs, const ConstraintDeckPoint& point,
                                         int window_doublings,
                                         const std::vector<std::pair<double, double>>& runs);

}  // namespace ct
