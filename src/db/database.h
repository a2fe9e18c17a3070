// ---------------------------------------------------------------------------
// database.h - per-cell measurement database in JSON
// ---------------------------------------------------------------------------
#pragma once

#include <array>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "core/types.h"

namespace ct {

// One measured side state of a timing group, as the session gave it
struct StateRecord {
  std::string related_pin;
  std::string output_pin;
  TimingSense sense = TimingSense::positive_unate;
  std::string when;
  std::string sdf_cond;
  std::string deck_hash;
  std::map<std::string, Table2D> tables;
  std::string timing_type = "combinational";  // | rising_edge | clear
};

struct CellRecord {
  std::string cell;
  std::string kind;          // rc | plain (or an extraction style of the report)
  Corner corner;
  std::string netlist;       // path of the simulated netlist
  std::string provenance;    // command, commit and date of the run
  CellModel model;           // what the Liberty writer writes
  std::vector<StateRecord> states;
  std::vector<std::string> added_points;  // grid points the midpoint check added
  std::vector<std::pair<std::string, std::string>> settled;  // (related_pin, output_pin) from a settled grid
  std::vector<MidpointCheck> midpoints;   // the midpoint check of every round
  std::vector<UnseenCheck> unseen;        // the points no refinement used, every unseen round
  std::vector<PinCapacitanceRecord> input_capacitance;  // every input pin, in pin order
  std::vector<ConstraintPointRecord> constraint_points;  // single points; empty where tables were searched
  std::vector<ConstraintTableRecord> constraint_tables;  // empty for a cell without constraints
  int unseen_rounds = 0;
  bool missed = false;                    // a table still missing after the last round
  std::string miss_check;                 // "midpoint" or "unseen", when missed
  MidpointCheck worst_miss;               // its largest error by share of allowed_ns
  double worst_miss_bound_ns = 0;         // the specification's bound at worst_miss
};

// JSON keys "input_capacitance" (a search per input pin), "constraint_points"
// (kit_ns and kit_violation_delay_degrade_pct null where absent), "unseen"
// (checks with regression_ns, null for a transition), "unseen_rounds",
// "missed" (boolean), "miss_check" and "worst_miss" (the check with bound_ns,
// null unless missed), "settled_grids" (the pairs that started from a settled
// grid, each a pair of the states and given once). A missing, wrongly typed
// or inconsistent key throws.
// A constraint point holding a number that is not finite is never written,
// because JSON would store it as null.
void write_database(const CellRecord& record, const std::string& path);

// "missed the refinement threshold after round R: A -> Y cell_fall when ..."
// or "missed the bound at an unseen point in unseen round R: ...", for the
// terminal and the merge
std::string describe_miss(const CellRecord& record);
CellRecord read_database(const std::string& path);

// A miss of a delay table or of a constraint table, and every miss in one line
bool any_miss(const CellRecord& record);
std::string describe_misses(const CellRecord& record);

// The final grid of every pin pair of a database, for `celltiming settle`
struct DatabaseGrids {
  std::string cell;
  std::string kind;
  std::string corner;
  std::string provenance;
  bool missed = false;
  std::map<std::pair<std::string, std::string>, Grid> grids;  // (related_pin, output_pin)
  // (pin, related_pin, timing_type, constraint) of each constraint table
  std::map<std::array<std::string, 4>, Grid> constraint_grids;
  std::string constraint_miss;  // the first missed constraint table's miss, empty where none missed
};

// Reads only the keys that the grids need (cell, kind, corner name,
// provenance, missed, the states' tables and, where the key is present, the
// constraint tables' grids and misses), so that a database of an earlier
// commit can be settled too. Throws ct::Error on a missing or garbled file,
// a state without tables, or two tables of one pair on different grids.
DatabaseGrids read_database_grids(const std::string& path);

}  // namespace ct
