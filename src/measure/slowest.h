// ---------------------------------------------------------------------------
// slowest.h - entry-wise slowest side state of a group
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "core/types.h"

namespace ct {

// Measured tables of one side state: cell_rise, cell_fall, rise_transition,
// fall_transition (an output edge the group never makes is absent as a pair).
using StateTables = std::map<std::string, Table2D>;

struct SlowestTables {
  StateTables tables;
  // Per cell_rise / cell_fall: index of the state that won each entry,
  // row-major like Table2D::values.
  std::map<std::string, std::vector<std::size_t>> winning_state;
};

// At each entry, cell_rise is the largest over the states and rise_transition
// is taken from that same state, so an entry is one real state's edge (the
// same for fall). A tie goes to the lower state index. Throws ct::Error on an
// empty list, differing indices, an edge some states lack, a transition
// without its delay, an unknown table name or a value that is not finite.
SlowestTables pick_slowest(const std::vector<StateTables>& states);

}  // namespace ct
