// ---------------------------------------------------------------------------
// constraint_tables.h - setup and hold tables of a flop's data pin
// ---------------------------------------------------------------------------
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include "db/database.h"
#include "flow/characterise.h"
#include "spice/cache.h"

namespace ct {

// A settled grid of one table: (pin, timing_type, constraint) to (index_1, index_2)
using SettledConstraintGrids = std::map<std::array<std::string, 3>, Grid>;

// Throws on a name that is none of setup_rising or hold_rising with
// rise_constraint or fall_constraint, joined by a slash
void check_constraint_table_names(const std::vector<std::string>& names);

// The settled grid of each constraint table of the control files at a
// corner and kind. Throws where one does not hold the grid corner's first and
// last points on both axes, so it would not span the kit's range, or where
// the grid corner has no such table.
SettledConstraintGrids settled_constraint_grids(const CellSetup& setup, const std::string& corner,
                                                const std::string& kind);

// setup_rising and hold_rising of the data pin that the rising_edge arc
// stores from, both data edges, each table from its settled grid where one
// is given and from the grid corner's table otherwise, refined and judged
// by refine_constraint_tables. The kit's value at each entry on its own
// grid and its violation_delay_degrade_pct come from the corner's shipped
// Liberty where there is one. `only` names the tables to measure as
// TIMING_TYPE/CONSTRAINT (setup_rising/rise_constraint), all four where
// empty. Throws on a name in `only` that is none of the four, on a settled
// grid of a pin other than the data pin, where the
// grid corner has no constraint table of the pin, and on every failed
// search.
std::vector<ConstraintTableRecord> measure_data_pin_tables(const CellSetup& setup, const std::string& template_path,
                                                           Cache& cache, const SettledConstraintGrids& settled,
                                                           const std::vector<std::string>& only = {});

}  // namespace ct
