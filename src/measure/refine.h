// ---------------------------------------------------------------------------
// refine.h - midpoint check and grid refinement of sweeps
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <map>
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
  int rounds = 0;
  bool missed = false;                                          // a cell past the threshold after max_rounds
  MidpointCheck worst_miss;                                     // largest share of allowed_ns, when missed
  double worst_miss_bound_ns = 0;                               // the specification's bound there
};

// Runs blocks of points and returns one LoadDelayPoints per block, in order
using BlockMeasurer = std::function<std::vector<LoadDelayPoints>(const std::vector<LoadDelayBlock>&)>;

// Sweep every state on its pin pair's grid, run each grid cell's midpoint
// directly, and where a table misses, add the cell's slew midpoint to the
// pair's index_1 (from the second round also its load midpoint to index_2)
// and sweep the new points. Stops when every cell passes. A cell that still
// misses after max_rounds refinements is left as it is and the result is
// marked missed, with its tables on the last swept grid.
RefinedLoadDelay measure_load_delay_refined(const LoadDelayCell& cell, const std::vector<ArcGroup>& groups,
                                            Cache& cache, const RunOptions& options,
                                            const RefineSettings& settings);

// The same loop on any measurer; the one above passes measure_load_delay_blocks
RefinedLoadDelay measure_load_delay_refined(const LoadDelayCell& cell, const std::vector<ArcGroup>& groups,
                                            const BlockMeasurer& measure, const RefineSettings& settings);

// Pieces, for the tests
double bound_error_ns(double direct_ns, const RefineSettings& settings);    // 5% or 2 ps, the larger
double allowed_error_ns(double direct_ns, const RefineSettings& settings);  // share_of_bound of that
double share_of_allowed(const MidpointCheck& check);
std::vector<double> interval_midpoints(const std::vector<double>& axis);
std::vector<double> with_midpoints(const std::vector<double>& axis, const std::set<std::size_t>& intervals);

// Direct values of a group's slowest table at one point: per output edge the
// largest delay over the states, with the transition of that state
std::map<std::string, double> slowest_direct_ns(const std::vector<std::map<std::string, double>>& states);

}  // namespace ct
