// ---------------------------------------------------------------------------
// constraint_refine.h - setup and hold tables, refined and judged
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "core/types.h"
#include "measure/constraint_table.h"
#include "spec/defaults.h"

namespace ct {

// One table to measure, from the shipped grid or a settled one
struct ConstraintTableRequest {
  std::string pin;
  std::string related_pin;
  std::string timing_type;  // setup_rising | hold_rising
  bool data_rises = true;
  std::vector<double> clock_slews_ns;  // index_1, related_pin_transition
  std::vector<double> data_slews_ns;   // index_2, constrained_pin_transition
  bool settled = false;                // no centre rounds, judged at once
};

using ConstraintSetMeasurer =
    std::function<std::vector<std::vector<ConstraintPointResult>>(const std::vector<ConstraintPointSet>&)>;

struct RefinedConstraintTable {
  ConstraintTableRequest request;
  std::vector<double> clock_slews_ns;  // the final grid
  std::vector<double> data_slews_ns;
  std::map<std::pair<double, double>, ConstraintPointResult> entries;
  std::vector<ConstraintCheckRecord> centres;
  std::vector<ConstraintCheckRecord> judging;
  std::vector<std::string> added_points;
  int rounds = 0;
  bool missed = false;
  std::string miss;
  Table2D table() const;  // the Liberty criterion's bounds
};

// Every table swept on its grid in one session a table, entries searched
// from a neighbour's result. An unsettled table then runs each new
// interpolation cell's centre, bracketed around the table's value there,
// and a centre missing share_of_bound of bound_ps by e divides each of its
// cell's intervals into split_parts(e) parts; the new entries are swept and
// the new cells' centres run, until no centre misses. A split that would
// pass max_axis_points leaves the table a measured miss. Each table that
// did not miss is then judged at one pair inside every cell, drawn with
// judging_seed and the table's timing type and data edge, so the same pairs
// wherever the table is measured, against bound_ps; a pair past it makes a
// measured miss.
// The other criterion runs in full at the first and last entries and at
// the judging pairs of the four corner cells, and at every other hold entry
// by the agreement rule.
std::vector<RefinedConstraintTable> refine_constraint_tables(const std::vector<ConstraintTableRequest>& requests,
                                                             const ConstraintSetMeasurer& measure,
                                                             const ConstraintSettings& settings);

// Pieces, for the tests
int split_parts(double error_ps, double trigger_ps);  // ceil(sqrt(e / trigger)), 1 within the trigger
std::vector<double> split_axis(const std::vector<double>& axis, const std::map<std::size_t, int>& parts);
std::vector<std::pair<double, double>> judging_pairs(const std::vector<double>& clock_slews_ns,
                                                     const std::vector<double>& data_slews_ns, int seed,
                                                     std::size_t table_number);

}  // namespace ct
