// ---------------------------------------------------------------------------
// refine.h - midpoint check and grid refinement of sweeps
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <map>
#include <random>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "core/types.h"
#include "measure/load_delay.h"
#include "spec/defaults.h"

namespace ct {

struct RefinedLoadDelay {
  std::vector<LoadDelayTables> states;                          // the groups' state order
  std::map<std::pair<std::string, std::string>, Grid> grids;   // (related_pin, output_pin)
  std::vector<MidpointCheck> checks;
  std::vector<std::string> added_points;                        // for the report
  std::vector<std::pair<std::string, std::string>> settled;     // pairs that started from a settled grid
  int rounds = 0;
  std::vector<UnseenCheck> unseen;                              // every unseen round's checks
  int unseen_rounds = 0;                                        // unseen rounds run
  bool missed = false;                                          // a table that missed after the last round
  std::string miss_check;                                       // "midpoint" or "unseen", when missed
  MidpointCheck worst_miss;                                     // largest share of allowed_ns, when missed
  double worst_miss_bound_ns = 0;                               // the specification's bound there
};

// Runs blocks of points and returns one LoadDelayPoints per block, in order
using BlockMeasurer = std::function<std::vector<LoadDelayPoints>(const std::vector<LoadDelayBlock>&)>;

// Sweep every state on its pin pair's grid, run each grid cell's midpoint
// directly, and where a table misses, add the cell's slew midpoint to the
// pair's index_1 (from the second round also its load midpoint to index_2)
// and sweep the new points. When every cell passes, points that no
// refinement used (unseen_axis_ns on both axes, all pairs of the two) are
// run and every written table is judged there against the whole bound. A
// miss there splits both intervals that hold the point and the loop goes on,
// with a new draw afterwards, at most max_unseen_rounds times. A cell that
// still misses after max_rounds refinements, or an unseen point that misses
// after the last unseen round, leaves the tables as swept. The result is
// marked missed only where an error passes the bound itself; the trigger
// (share_of_bound of it) decides where to split. A pair of cell.settled
// runs no midpoint of its starting grid, and an unseen miss may still split
// it; the cells of such a split are checked at their midpoints as usual.
RefinedLoadDelay measure_load_delay_refined(const LoadDelayCell& cell, const std::vector<ArcGroup>& groups,
                                            Cache& cache, const RunOptions& options,
                                            const RefineSettings& settings);

// The same loop on any measurer; the one above passes measure_load_delay_blocks
RefinedLoadDelay measure_load_delay_refined(const LoadDelayCell& cell, const std::vector<ArcGroup>& groups,
                                            const BlockMeasurer& measure, const RefineSettings& settings);

// Pieces, for the tests
double bound_error_ns(double direct_ns, const RefineSettings& settings);    // 5% or 2 ps, the larger
double allowed_error_ns(double direct_ns, const RefineSettings& settings);  // share_of_bound of that
bool past_bound(const MidpointCheck& check, const RefineSettings& settings);  // past 5% or 2 ps itself
double share_of_allowed(const MidpointCheck& check);
std::vector<double> interval_midpoints(const std::vector<double>& axis);
std::vector<double> with_midpoints(const std::vector<double>& axis, const std::set<std::size_t>& intervals);

// One value inside each interval of the axis, drawn uniformly from its
// middle 80%, so never a grid point; a draw within 1e-6 of the interval's
// width of its midpoint is drawn again, so never a midpoint check's point.
// Uses 53 bits of each generator output, the same on every platform.
std::vector<double> unseen_axis_ns(const std::vector<double>& axis, std::mt19937_64& generator);

// Direct values of a group's slowest table at one point: per output edge the
// largest delay over the states, with the transition of that state
std::map<std::string, double> slowest_direct_ns(const std::vector<std::map<std::string, double>>& states);

}  // namespace ct
