// ---------------------------------------------------------------------------
// constraint_search.h - plan and step reader of setup and hold searches
// ---------------------------------------------------------------------------
#pragma once

#include <optional>
#include <vector>

#include "spec/defaults.h"
#include "spice/ct_parser.h"

namespace ct {

// One search window, its offsets in whole units of its width over 2^steps.
// A widening moves one end out by the window's width, so the unit stays
// and the window gains one step.
// Where a search begins: the full window, a bracket around a centre, or
// the window of the hold agreement just below or above the other search's
// bound (the anchor)
struct SearchStart {
  enum class Kind { full_window, bracket, below, above };
  Kind kind = Kind::full_window;
  double centre_ns = 0;  // bracket centre or anchor
};

struct ConstraintPlan {
  double window_low_ns;
  double window_high_ns;
  int steps;       // midpoints after the window's two ends
  long top_index;  // 2^steps, the window's high end
  double unit_ns;
  int widenings = 0;  // of the first window, to give this one
  int max_window_widenings = 0;
  int max_reference_moves = 0;
  double bracket_half_ns = 0;
  int bracket_steps = 0;
  double offset_ns(long index) const;
  ConstraintPlan widened(bool low_end) const;
  ConstraintPlan first_window(const SearchStart& start) const;  // of a full-window plan
};

// The first window. Throws ct::Error on every fault of
// check_constraint_settings.
ConstraintPlan plan_constraint_search(const ConstraintSettings& settings);

// A figure of a CT line against the value it stands for. The deck prints
// six significant digits, so the two may differ by 1e-5 of their size, and
// by 1e-6 in a figure near zero (ns or pF).
bool matches_printed(double printed, double expected);

// One pair of reference runs: CLK to Q half a data ramp beyond the window's
// high end, moved out `moves` data ramps, and one ramp further out
struct ConstraintReferenceTry {
  int number;
  double window_high_ns;
  int moves;
  double offset_ns;
  double far_offset_ns;
  bool captured;
  bool far_captured;
  std::optional<double> clk_q_ns;      // only where captured
  std::optional<double> far_clk_q_ns;  // only where far_captured
  bool flat;
  std::optional<double> pushout_limit_ns;  // only where flat
};

// The reference of a point: its last try, which must be flat
struct ConstraintReference {
  int point;
  double clock_slew_ns;
  double data_slew_ns;
  double data_ramp_ns;
  double window_high_ns;  // the high end that the reference lies beyond
  int moves;
  double offset_ns;
  double far_offset_ns;
  double clk_q_ns;
  double far_clk_q_ns;
  double pushout_limit_ns;
  double settle_ns;
  int window_doublings;
  double step_ps;
  std::vector<ConstraintReferenceTry> tries;
};

// CLK to Q at two offsets agree where they differ by at most a tenth of
// pushout_pct, in percent of the nearer one's. The deck's flat flag
// stands where the printed figures put the difference within print
// tolerance of that bound.
double reference_flat_pct(double pushout_pct);

// The reference=1 lines of `point`, tries 0, 1, ... once each. Throws
// ct::Error on none, a missing or non-finite key, flags other than 0 or 1,
// a clk_q_ns missing where captured=1 or printed where captured=0 (and so
// for far_clk_q_ns), a data_ramp_ns that is not positive or differs between
// tries, an offset_ns other than window_high_ns + data_ramp_ns / 2 + moves
// data ramps, a far_offset_ns other than one ramp further, a flat flag
// against the two CLK to Q figures, a pushout_limit_ns missing on a flat try,
// printed on another or other than clk_q_ns * (1 + pushout_pct / 100), a
// first try off the plan's high end or with moves, a try after an unflat
// one other than one more move at the same high end, a try after a flat one
// at no higher end or with moves, moves past the plan's
// max_reference_moves, window_doublings that is not a whole number >= 0,
// and a last try that is not flat.
ConstraintReference read_constraint_reference(const std::vector<CtRecord>& records, int point,
                                              const ConstraintPlan& plan, double pushout_pct);

// One printed step. low_index and high_index are the bracket before the
// step's decision, in units of its window's plan.
struct ConstraintStep {
  int window;
  int step;
  long index;
  long low_index;
  long high_index;
  double offset_ns;
  bool captured;
  std::optional<double> clk_q_ns;  // only where captured
  bool passed;
  int reference_try;
};

struct ConstraintSearch {
  ConstraintCriterion criterion;
  SearchStart start;
  double passing_offset_ns;
  double failing_offset_ns;
  long passing_index;
  long failing_index;
  int steps;                   // midpoints run in the last window
  double clk_q_at_passing_ns;  // printed on the step that ran passing_index
  bool captured_at_failing;    // of the step that ran failing_index
  double window_low_ns;        // the last window
  double window_high_ns;
  int widenings;
  bool fell_back = false;      // a bracket that gave way to the full window
  double unit_ns;
  int reference_try = 0;       // the flat try that the last window was judged against
  double pushout_limit_ns = 0;  // of that try
  std::vector<ConstraintStep> trace;
};

// The step lines of one search of `point`, from the records of a whole
// session: other points, the other criterion and reference lines are
// skipped. A larger offset passes. Windows are numbered 0, 1, ... Window 0
// is the start's; a bracket that does not straddle gives way to the full
// window, and every other window is the one before widened at the end that
// failed to straddle: the low end where both ends passed, the high end
// where both failed. Each step prints the start (0 full window, 1 bracket,
// 2 below or above an anchor). Throws
// ct::Error naming the point, the criterion, the window and the step on
// windows or steps not numbered 0, 1, ... once each, a missing or
// non-finite key, captured or passed other than 0 or 1, a clk_q_ns missing
// on a captured=1 line or present on a captured=0 one, a reference_try that
// is no flat try of `reference` or whose high end lies below the window's,
// a passed flag against the criterion and that try's limit, a printed
// window other than the widening gives, a window with more lines than its
// two ends before the last, a window widened though it straddled or whose
// low end passed where its high end failed, more widenings than the plan
// allows, step 0 not at index 0 or step 1 not at the window's top index, a
// last window whose ends do not straddle, a midpoint count other than the
// window's steps, an index off the bracket's midpoint, a printed bracket
// other than the one before the step, an offset_ns other than the window's
// offset at the index, a printed start other than `start`'s, and a
// pushout search whose last window is not judged against one try.
ConstraintSearch read_constraint_search(const std::vector<CtRecord>& records, int point,
                                        ConstraintCriterion criterion, const ConstraintPlan& plan,
                                        const ConstraintReference& reference, const SearchStart& start = {});

// Lines of `point` that belong to the search of `criterion`, for a
// caller that asks whether the deck ran it at all
bool has_search_lines(const std::vector<CtRecord>& records, int point, ConstraintCriterion criterion);

}  // namespace ct
