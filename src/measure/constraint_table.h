// ---------------------------------------------------------------------------
// constraint_table.h - sessions of many setup and hold points
// ---------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "core/types.h"
#include "deck/constraint_deck.h"
#include "measure/constraint.h"
#include "measure/constraint_search.h"

namespace ct {

// The points of one session: a table's entries with their neighbours, or
// off-grid points centred on the table's value there
struct ConstraintPointSet {
  std::string pin;
  std::string timing_type;  // setup_rising | hold_rising
  bool data_rises = true;
  std::vector<ConstraintDeckPoint> points;
  std::string session_name;
};

// What one point gave. The other criterion is searched in full, continued
// from the Liberty search's bound, agreed within that search's last step,
// or not run (other_how empty).
struct ConstraintPointResult {
  double clock_slew_ns = 0;
  double data_slew_ns = 0;
  ConstraintReference reference;
  ConstraintSearch liberty;
  std::string other_how;  // searched | continued | agreed | ""
  std::optional<ConstraintSearch> other;
};

// Every point of a session read in order, each bracket's centre taken from
// the result it names. Throws ct::Error naming the point on every reader
// fault, on a centre whose search failed, on a point with second search
// lines that neither a full search nor the agreement rule asks for, and on
// an agreement continuation that is missing where the Liberty search's
// bound asks for it (a captured Q at the failing offset of a pushout
// search, CLK to Q past the limit at the passing offset of a pass-fail
// search, each outside the print tolerance).
std::vector<ConstraintPointResult> read_constraint_set(const std::vector<CtRecord>& records,
                                                       const ConstraintPointSet& set, const ConstraintPlan& plan,
                                                       const ConstraintSettings& settings);

// One session a set, run in parallel through the cache. Throws ct::Error
// listing every failed session after all finished.
std::vector<std::vector<ConstraintPointResult>> measure_constraint_sets(
    const LoadDelayCell& cell, const std::vector<ArcGroup>& groups, const std::vector<ConstraintPointSet>& sets,
    const ConstraintSettings& settings, const std::string& template_path, Cache& cache, const RunOptions& options);

// The database record of one point; the bound of a criterion that was
// agreed is the Liberty search's passing offset and its CLK to Q
ConstraintPointRecord constraint_point_record(const ConstraintPointResult& result, const std::string& related_pin,
                                              const std::string& timing_type, bool data_rises,
                                              const ConstraintSettings& settings, const std::string& pin);

}  // namespace ct
