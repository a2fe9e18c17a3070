// ---------------------------------------------------------------------------
// cell_model.h - Liberty cell model from measured states
// ---------------------------------------------------------------------------
#pragma once

#include <vector>

#include "core/types.h"
#include "db/database.h"
#include "measure/load_delay.h"
#include "spec/cell_spec.h"

namespace ct {

// Timing groups per output: for each arc group the entry-wise slowest of its
// states with no `when`, then each state as its own conditional group. Pin
// limits come from the index grid (its largest slew and load); `grids` is
// keyed by (related_pin, output_pin). `states`
// receives every measured state for the database. `measured` follows the
// groups' state order.
CellModel build_cell_model(const CellSpec& spec, double area_um2, const std::vector<ArcGroup>& groups,
                           const std::vector<LoadDelayTables>& measured,
                           const std::map<std::pair<std::string, std::string>, Grid>& grids,
                           std::vector<StateRecord>& states);

// rise_capacitance, fall_capacitance and their mean, capacitance, of every
// input pin from its search. Throws on an input pin without a search, a
// search of a pin that is no input, or a pin searched twice.
void set_input_capacitance(CellModel& model, const std::vector<PinCapacitanceRecord>& searches);

// setup_rising and hold_rising groups of every input pin from its tables,
// both data edges of a timing type in one group. Throws on a table of a pin
// that is no input, a table given twice, and a missed table, which is never
// written.
void set_constraint_groups(CellModel& model, const std::vector<ConstraintTableRecord>& tables);

}  // namespace ct
