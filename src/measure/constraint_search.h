// ---------------------------------------------------------------------------
// constraint_search.h - plan and step reader of setup and hold searches
// ---------------------------------------------------------------------------
#pragma once

#include <optional>
#include <vector>

#include "spec/defaults.h"
#include "spice/ct_parser.h"

namespace ct {

// Offsets of a search in whole units of the window over 2^steps
struct ConstraintPlan {
  double window_low_ns;
  double window_high_ns;
  int steps;       // midpoints after the window's two ends
  long top_index;  // 2^steps, the window's high end
  double unit_ns;
  double offset_ns(long index) const;
};

// Throws ct::Error on every fault of check_constraint_settings
ConstraintPlan plan_constraint_search(const ConstraintSettings& settings);

// A figure of a CT line against the value it stands for. The deck prints
// six significant digits, so the two may differ by 1e-5 of their size, and
// by 1e-6 in a figure near zero (ns or pF).
bool matches_printed(double printed, double expected);

// Reference run of one point at the window's high end
struct ConstraintReference {
  int point;
  double clock_slew_ns;
  double data_slew_ns;
  double offset_ns;
  double clk_q_ns;
  double pushout_limit_ns;
  double settle_ns;
  int window_doublings;
  double step_ps;
};

// The reference=1 line of `point`. Throws ct::Error on none or two, a
// missing or non-finite key, captured other than 0 or 1, a reference that
// does not capture (no pushout limit exists then), a clk_q_ns that is not
// positive, window_doublings that is not a whole number >= 0, an offset
// other than plan.window_high_ns, or a pushout_limit_ns other than
// clk_q_ns * (1 + pushout_pct / 100).
ConstraintReference read_constraint_reference(const std::vector<CtRecord>& records, int point,
                                              const ConstraintPlan& plan, double pushout_pct);

// One printed step. low_index and high_index are the bracket before the
// step's decision.
struct ConstraintStep {
  int step;
  long index;
  long low_index;
  long high_index;
  double offset_ns;
  bool captured;
  std::optional<double> clk_q_ns;  // only where captured
  bool passed;
};

struct ConstraintSearch {
  ConstraintCriterion criterion;
  double passing_offset_ns;
  double failing_offset_ns;
  long passing_index;
  long failing_index;
  int steps;                   // midpoints run
  double clk_q_at_passing_ns;  // printed on the step that ran passing_index
  bool captured_at_failing;    // of the step that ran failing_index
  std::vector<ConstraintStep> trace;
};

// The step lines of one search of `point`, from the records of a whole
// session: other points, the other criterion and reference lines are
// skipped. passes_high tells which end of the window passes. Throws
// ct::Error naming the point, the criterion and the step on steps not
// numbered 0, 1, ... once each, a missing or non-finite key, captured or
// passed other than 0 or 1, a clk_q_ns missing on a captured=1 line or
// present on a captured=0 one, a passed flag against the criterion, step 0
// not at index 0 or step 1 not at plan.top_index, ends that do not
// straddle, a midpoint count other than plan.steps, an index off the
// bracket's midpoint, a printed bracket other than the one before the
// step, or an offset_ns other than plan.offset_ns(index).
ConstraintSearch read_constraint_search(const std::vector<CtRecord>& records, int point,
                                        ConstraintCriterion criterion, const ConstraintPlan& plan,
                                        const ConstraintReference& reference, bool passes_high = true);

}  // namespace ct
