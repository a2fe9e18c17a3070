// ---------------------------------------------------------------------------
// constraint_points.h - setup and hold of a flop's data pin at one point
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "db/database.h"
#include "flow/characterise.h"
#include "spice/cache.h"

namespace ct {

// setup_rising and hold_rising of the data pin that the rising_edge arc
// stores from, both data edges, at the first entry of each axis of the
// grid corner's constraint table, by both criteria. The kit's value at the
// same point and its violation_delay_degrade_pct come from the corner's
// shipped Liberty where there is one. Throws where the grid corner has no
// constraint table of the pin, and on every failed search.
std::vector<ConstraintPointRecord> measure_data_pin_points(const CellSetup& setup, const std::string& template_path,
                                                           Cache& cache);

}  // namespace ct
