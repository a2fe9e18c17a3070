// ---------------------------------------------------------------------------
// input_cap_check.h - judge of a written input capacitance
// ---------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "core/types.h"
#include "spice/ct_parser.h"

namespace ct {

// Ideal capacitors at the written capacitance less and more the tolerance
struct CapacitorWindow {
  double low_ff = 0;
  double high_ff = 0;
};

// 50% times of one edge: the pin on the cell, and the ideal capacitor at
// each end of the window
struct EdgeTimes {
  double cell_ps = 0;
  double low_ps = 0;
  double high_ps = 0;
};

// Throws ct::Error unless 0 < tolerance_pct < 50
void check_tolerance_pct(double tolerance_pct);

// The input pin `pin` of the database at `database`. Throws ct::Error naming
// the file when it can't be read, or the pin when it is no input there.
PinModel written_input_pin(const std::string& database, const std::string& pin);

// Throws ct::Error when written_pf is not positive, so the database holds no
// rise_capacitance (fall_capacitance) of the pin
CapacitorWindow capacitor_window(const std::string& pin, bool rising, double written_pf, double tolerance_pct);

// Steps 0 (low end) and 1 (high end) of one edge, by their step numbers.
// Throws ct::Error unless the edge has exactly those two steps.
EdgeTimes window_edge_times(const std::vector<CtRecord>& records, const std::string& pin, bool rising);

// Prints the edge's figures to `out`, then throws ct::Error unless
// low_ps <= cell_ps <= high_ps, ends included. A window whose low end is the
// later one holds no time, so every cell time fails it.
void judge_input_cap_edge(const std::string& pin, bool rising, const CapacitorWindow& window, const EdgeTimes& times,
                          double tolerance_pct, std::ostream& out);

}  // namespace ct
