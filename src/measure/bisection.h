// ---------------------------------------------------------------------------
// bisection.h - reads bisection traces and input capacitance
// ---------------------------------------------------------------------------
#pragma once

#include <vector>

#include "deck/input_cap_deck.h"
#include "spice/ct_parser.h"

namespace ct {

// One simulated step of a search. upper_side means the step lies on the
// side of the high bound, which then moves down to it.
struct BisectionStep {
  double value;
  bool upper_side;
};

// Final bracket, its midpoint and the count of midpoints run
struct BisectionResult {
  double low;
  double high;
  double value;
  int steps;
};

// Follow a trace: steps[0] at low, steps[1] at high, then one midpoint of
// the bracket per step. Throws ct::Error on fewer than 2 steps, a
// non-finite value, low >= high, a first step not at low or a second not
// at high, a window that does not straddle (steps[0] on the upper side or
// steps[1] not), a midpoint off the bracket's by more than 1e-9 of the
// bracket's magnitude, or a midpoint count other than expected_steps.
BisectionResult read_bisection(const std::vector<BisectionStep>& steps, double low, double high,
                               int expected_steps);

// One edge of the pin: capacitance of the bisection (the midpoint of its
// final bracket) and of the charge drawn over the edge
struct EdgeCapacitance {
  double capacitance_pf;
  double charge_capacitance_pf;
  double low_ff, high_ff;  // final bracket
  int steps;
};

// rise feeds Liberty's rise_capacitance, fall fall_capacitance
struct InputCapacitance {
  EdgeCapacitance rise, fall;
  double capacitance_pf() const;  // Liberty's capacitance: mean of rise and fall
};

// CT records of one input_cap.sp session, in any order of the two edges.
// Throws ct::Error on a missing edge, a missing or non-finite key, an
// edge_rise other than 0 or 1, steps not numbered 0, 1, ... per edge, a
// t_cell_ps that is not positive or changes by more than 1e-6 between
// steps, a low_ff or high_ff off the bracket the reader follows, and
// every fault of read_bisection.
InputCapacitance read_input_cap(const std::vector<CtRecord>& records, const InputCapSettings& settings);

}  // namespace ct
