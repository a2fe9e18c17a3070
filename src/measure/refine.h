// ---------------------------------------------------------------------------
// refine.h - midpoint check and grid refinement of sweeps
// ---------------------------------------------------------------------------
#pragma once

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
};

// Sweep every state on its pin pair's grid, run each grid cell's midpoint
// directly, and where a table misses, add the cell's slew midpoint to the
// pair's index_1 (from the second round also its load midpoint to index_2)
// and sweep the new points. Stops when every
// cell passes; after max_rounds refinements a miss throws ct::Error with
// the worst error.
RefinedLoadDelay measure_load_delay_refined(const LoadDelayCell& cell, const std::vector<ArcGroup>& groups,
                                            Cache& cache, const RunOptions& options,
                                            const RefineSettings& settings);

// Pieces, for the tests
double allowed_error_ns(double direct_ns, const RefineSettings& settings);
std::vector<double> interval_midpoints(const std::vector<double>& axis);
std::vector<double> with_midpoints(const std::vector<double>& axis, const std::set<std::size_t>& intervals);

// Direct values of a group's slowest table at one point: per output edge the
// largest delay over the states, with the transition of that state
std::map<std::string, double> slowest_direct_ns(const std::vector<std::map<std::string, double>>& states);

}  // namespace ct
