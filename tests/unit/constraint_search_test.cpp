// ---------------------------------------------------------------------------
// constraint_search_test.cpp - plan and step reader of constraint searches
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <optional>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "core/types.h"
#include "measure/constraint_search.h"
#include "test_support.h"

using namespace ct;
using ct::test::expect_error;
using ct::test::failure_of;

namespace {

// Six significant digits, as ngspice's echo prints them
double printed(double value) { return std::stod(fmt::format("{:.6g}", value)); }

// [constraint] as spec/defaults.toml gives it: -1.5 to 2.5 ns at 1 ps, so
// 12 midpoints and a unit of 4/4096 ns, at most 3 widenings and 4 moves
ConstraintPlan default_plan() { return plan_constraint_search(ConstraintSettings{}); }

constexpr double kReferenceClkQNs = 0.4;
constexpr double kPushoutPct = 10;
const double kLimitNs = kReferenceClkQNs * (1 + kPushoutPct / 100);
constexpr double kDataRampNs = 0.5 / 0.6;  // a 0.5 ns slew between 20% and 80%

// A made-up flop pin. Q captures from capture_ns up, and CLK to Q falls
// from above the pushout limit to the reference's across pushout_ns. A
// tail adds tail_ns to CLK to Q up to the first window's high end and e
// times less each tail_tau_ns beyond it, so the reference keeps moving.
struct MadeUpPin {
  double capture_ns;
  double pushout_ns;
  double tail_ns = 0;
  double tail_tau_ns = 1;
};

constexpr double kTailFromNs = 2.5;

bool captures(const MadeUpPin& pin, double offset_ns) { return offset_ns >= pin.capture_ns; }

double pin_clk_q_ns(const MadeUpPin& pin, double offset_ns) {
  const double inside_ns = offset_ns - pin.pushout_ns;
  const double beyond_ns = std::max(0.0, offset_ns - kTailFromNs);
  return kReferenceClkQNs + (kLimitNs - kReferenceClkQNs) * std::exp(-inside_ns / 0.05) +
         pin.tail_ns * std::exp(-beyond_ns / pin.tail_tau_ns);
}

std::optional<double> clk_q_if_captured(const MadeUpPin& pin, double offset_ns) {
  if (!captures(pin, offset_ns)) return std::nullopt;
  return printed(pin_clk_q_ns(pin, offset_ns));
}

// The lines of one point, made the way the deck makes them: reference
// tries, then the pushout and the pass-fail search, each from the first
// window and widened at the end that does not straddle. extra_midpoints
// runs more or fewer halvings in every last window.
struct MadeUpSession {
  std::vector<CtRecord> reference;
  std::vector<CtRecord> pushout;
  std::vector<CtRecord> pass_fail;
  // In the order that the deck printed them, which each line carries
  std::vector<CtRecord> all() const {
    std::vector<CtRecord> lines = reference;
    lines.insert(lines.end(), pushout.begin(), pushout.end());
    lines.insert(lines.end(), pass_fail.begin(), pass_fail.end());
    std::stable_sort(lines.begin(), lines.end(),
                     [](const CtRecord& a, const CtRecord& b) { return a.at("order") < b.at("order"); });
    for (CtRecord& line : lines) line.erase("order");
    return lines;
  }
};

MadeUpSession made_up_session(int point, const MadeUpPin& pin, const ConstraintPlan& plan = default_plan(),
                              int extra_midpoints = 0, const SearchStart& start = {}) {
  MadeUpSession session;
  double order = 0;
  const double flat_pct = reference_flat_pct(kPushoutPct);
  double reference_high_ns = plan.window_high_ns;
  double limit_ns = 0;
  int reference_try = -1;

  // Tries until flat or out of moves; false where the point ends
  auto find_reference = [&]() {
    for (int moves = 0;; ++moves) {
      ++reference_try;
      const double offset_ns = reference_high_ns + kDataRampNs / 2 + moves * kDataRampNs;
      const double far_offset_ns = offset_ns + kDataRampNs;
      const std::optional<double> near = clk_q_if_captured(pin, offset_ns);
      const std::optional<double> far = clk_q_if_captured(pin, far_offset_ns);
      const bool flat = near && far && 100 * std::fabs(*far - *near) / *near <= flat_pct;
      CtRecord line = {{"point", point},
                       {"reference", 1},
                       {"try", reference_try},
                       {"window_high_ns", printed(reference_high_ns)},
                       {"moves", moves},
                       {"clock_slew_ns", 0.01},
                       {"data_slew_ns", 0.5},
                       {"data_ramp_ns", printed(kDataRampNs)},
                       {"offset_ns", printed(offset_ns)},
                       {"captured", near ? 1 : 0},
                       {"far_offset_ns", printed(far_offset_ns)},
                       {"far_captured", far ? 1 : 0},
                       {"flat", flat ? 1 : 0},
                       {"settle_ns", 3.02},
                       {"window_doublings", 0},
                       {"step_ps", 1.2}};
      if (near) line["clk_q_ns"] = *near;
      if (far) line["far_clk_q_ns"] = *far;
      if (flat) {
        limit_ns = *near * (1 + kPushoutPct / 100);
        line["pushout_limit_ns"] = printed(limit_ns);
      }
      line["order"] = order++;
      session.reference.push_back(line);
      if (flat) return true;
      if (moves == plan.max_reference_moves) return false;
    }
  };
  if (!find_reference()) return session;

  for (ConstraintCriterion criterion : {ConstraintCriterion::pushout, ConstraintCriterion::pass_fail}) {
    const bool pushout = criterion == ConstraintCriterion::pushout;
    std::vector<CtRecord>& lines = pushout ? session.pushout : session.pass_fail;
    ConstraintPlan window = plan.first_window(start);
    const double start_code = start.kind == SearchStart::Kind::full_window ? 0
                              : start.kind == SearchStart::Kind::bracket   ? 1
                                                                           : 2;
    int window_number = 0;
    for (;; ++window_number) {
      double low_index = 0;
      double high_index = static_cast<double>(window.top_index);
      auto run = [&](int step, double index) {
        const double offset_ns = window.offset_ns(static_cast<long>(index));
        const std::optional<double> clk_q_ns = clk_q_if_captured(pin, offset_ns);
        const bool passed = clk_q_ns && !(pushout && *clk_q_ns > limit_ns);
        CtRecord line = {{"point", point},
                         {"pushout", pushout ? 1 : 0},
                         {"start", start_code},
                         {"window", window_number},
                         {"window_low_ns", printed(window.window_low_ns)},
                         {"window_high_ns", printed(window.window_high_ns)},
                         {"reference_try", reference_try},
                         {"step", step},
                         {"index", index},
                         {"low_index", low_index},
                         {"high_index", high_index},
                         {"offset_ns", printed(offset_ns)},
                         {"captured", clk_q_ns ? 1 : 0},
                         {"passed", passed ? 1 : 0}};
        if (clk_q_ns) line["clk_q_ns"] = *clk_q_ns;
        line["order"] = order++;
        lines.push_back(line);
        return passed;
      };
      const bool low_passes = run(0, 0);
      const bool high_passes = run(1, high_index);
      if (!low_passes && high_passes) {
        for (int step = 2; step < 2 + window.steps + extra_midpoints; ++step) {
          const double index = (low_index + high_index) / 2;
          if (run(step, index)) high_index = index;
          else low_index = index;
        }
        break;
      }
      if (low_passes != high_passes) break;
      if (start.kind == SearchStart::Kind::bracket && window_number == 0) {
        window = plan;
        continue;
      }
      if (window.widenings == plan.max_window_widenings) break;
      window = window.widened(low_passes);
      if (window.window_high_ns > reference_high_ns) {
        reference_high_ns = window.window_high_ns;
        if (!find_reference()) return session;
      }
    }
  }
  return session;
}

// Step lines of one search
std::vector<CtRecord> search_lines(int point, ConstraintCriterion criterion, const MadeUpPin& pin,
                                   const ConstraintPlan& plan = default_plan(), int extra_midpoints = 0) {
  const MadeUpSession session = made_up_session(point, pin, plan, extra_midpoints);
  return criterion == ConstraintCriterion::pushout ? session.pushout : session.pass_fail;
}

// Reference and both searches of one point
std::vector<CtRecord> session(int point, const MadeUpPin& pin) { return made_up_session(point, pin).all(); }

std::vector<CtRecord> joined(std::vector<CtRecord> first, const std::vector<CtRecord>& second) {
  first.insert(first.end(), second.begin(), second.end());
  return first;
}

ConstraintReference reference_of(const std::vector<CtRecord>& records, int point,
                                 const ConstraintPlan& plan = default_plan()) {
  return read_constraint_reference(records, point, plan, kPushoutPct);
}

ConstraintSearch search_of(const std::vector<CtRecord>& records, int point, ConstraintCriterion criterion,
                           const ConstraintPlan& plan = default_plan()) {
  return read_constraint_search(records, point, criterion, plan, reference_of(records, point, plan));
}

// Message of reading the search of point 0 from step lines against the
// reference of `pin`, "" when it reads
std::string search_failure(const std::vector<CtRecord>& lines,
                           ConstraintCriterion criterion = ConstraintCriterion::pushout,
                           const MadeUpPin& pin = {0.0703, 0.0950}, const ConstraintPlan& plan = default_plan()) {
  const std::vector<CtRecord> reference = made_up_session(0, pin, plan).reference;
  return failure_of([&] {
    read_constraint_search(joined(reference, lines), 0, criterion, plan,
                           read_constraint_reference(reference, 0, plan, kPushoutPct));
  });
}

// First index whose offset lies at or above offset_ns
long index_at_or_above(double offset_ns, const ConstraintPlan& plan = default_plan()) {
  return static_cast<long>(std::ceil((offset_ns - plan.window_low_ns) / plan.unit_ns));
}

// Index of the first line of `lines` that matches `pick`
std::size_t line_where(const std::vector<CtRecord>& lines, const std::function<bool(const CtRecord&)>& pick) {
  for (std::size_t number = 0; number < lines.size(); ++number)
    if (pick(lines[number])) return number;
  throw Error("no such line");
}

const MadeUpPin kSetupPin = {0.0703, 0.0950};
const MadeUpPin kLatePin = {1.2345, 1.3012};
const MadeUpPin kMovingPin = {0.0703, 0.0950, 0.035, 1.0};

}  // namespace

// ---------------------------------------------------------------------------
// Plan
// ---------------------------------------------------------------------------

TEST(ConstraintPlan, DefaultSettings) {
  const ConstraintPlan plan = default_plan();
  EXPECT_EQ(plan.steps, 12);  // 4000 ps / 2^12 = 0.98 ps
  EXPECT_EQ(plan.top_index, 4096);
  EXPECT_DOUBLE_EQ(plan.unit_ns, 4.0 / 4096);
  EXPECT_DOUBLE_EQ(plan.offset_ns(0), -1.5);
  EXPECT_DOUBLE_EQ(plan.offset_ns(2048), 0.5);
  EXPECT_DOUBLE_EQ(plan.offset_ns(4096), 2.5);
  EXPECT_EQ(plan.widenings, 0);
  EXPECT_EQ(plan.max_window_widenings, 3);
  EXPECT_EQ(plan.max_reference_moves, 4);
}

// A widening moves one end out by the window's own width: the unit stays,
// the window gains a step, and the other end stays where it was
TEST(ConstraintPlan, WideningDoublesTheWindowAtOneEnd) {
  const ConstraintPlan plan = default_plan();
  const ConstraintPlan low = plan.widened(true);
  EXPECT_DOUBLE_EQ(low.window_low_ns, -5.5);
  EXPECT_DOUBLE_EQ(low.window_high_ns, 2.5);
  const ConstraintPlan high = plan.widened(false);
  EXPECT_DOUBLE_EQ(high.window_low_ns, -1.5);
  EXPECT_DOUBLE_EQ(high.window_high_ns, 6.5);
  for (const ConstraintPlan& widened : {low, high}) {
    EXPECT_EQ(widened.steps, 13);
    EXPECT_EQ(widened.top_index, 8192);
    EXPECT_DOUBLE_EQ(widened.unit_ns, plan.unit_ns);
    EXPECT_EQ(widened.widenings, 1);
    EXPECT_DOUBLE_EQ(widened.offset_ns(widened.top_index), widened.window_high_ns);
  }

  // Unequal widenings in both orders: low then high, high then low
  const ConstraintPlan low_high = low.widened(false);
  const ConstraintPlan high_low = high.widened(true);
  EXPECT_DOUBLE_EQ(low_high.window_low_ns, -5.5);
  EXPECT_DOUBLE_EQ(low_high.window_high_ns, 10.5);
  EXPECT_DOUBLE_EQ(high_low.window_low_ns, -9.5);
  EXPECT_DOUBLE_EQ(high_low.window_high_ns, 6.5);
  EXPECT_EQ(low_high.steps, 14);
  EXPECT_EQ(high_low.steps, 14);
}

TEST(ConstraintPlan, ResolutionFloor) {
  ConstraintSettings settings;
  settings.resolution_ps = 0.1;
  settings.max_window_widenings = 0;
  EXPECT_EQ(plan_constraint_search(settings).steps, 16);  // 4000 ps / 2^16 = 0.061 ps
  settings.resolution_ps = 0.0999;
  expect_error([&] { plan_constraint_search(settings); }, "constraint.resolution_ps: must be at least 0.1 ps");
}

// The widest window, widened max_window_widenings times, must fit max_steps
TEST(ConstraintPlan, StepCountAgainstMaxSteps) {
  ConstraintSettings settings;
  settings.max_steps = 15;
  EXPECT_EQ(plan_constraint_search(settings).steps, 12);
  settings.max_steps = 14;
  expect_error([&] { plan_constraint_search(settings); },
               "window of 4000 ps widened 3 times at 1 ps needs 15 bisection steps, more than 14");
  settings.max_window_widenings = 2;
  EXPECT_EQ(failure_of([&] { plan_constraint_search(settings); }), "");

  // 100 ns at 0.2 ps needs 19 steps, the most the deck prints exactly
  settings.window_low_ns = -50;
  settings.window_high_ns = 50;
  settings.resolution_ps = 0.2;
  settings.max_steps = kMaxConstraintSteps;
  settings.max_window_widenings = 0;
  const ConstraintPlan plan = plan_constraint_search(settings);
  EXPECT_EQ(plan.steps, 19);
  EXPECT_EQ(plan.top_index, 524288);
  settings.max_window_widenings = 1;
  expect_error([&] { plan_constraint_search(settings); }, "needs 20 bisection steps, more than 19");
  settings.max_window_widenings = 0;
  settings.resolution_ps = 0.19;
  expect_error([&] { plan_constraint_search(settings); }, "needs 20 bisection steps, more than 19");
  settings.max_steps = kMaxConstraintSteps + 1;
  expect_error([&] { plan_constraint_search(settings); }, "constraint.max_steps: must lie in [1, 19], got 20");
}

// A hand-built struct is checked as the file is: every limit passes at its
// edge (or just inside an open one) and fails just past it
TEST(ConstraintPlan, HandBuiltSettingsChecked) {
  using Change = std::function<void(ConstraintSettings&)>;
  const std::pair<Change, const char*> passing[] = {
      {[](ConstraintSettings& s) { s.window_high_ns = 0.001; s.window_low_ns = -0.001; s.max_window_widenings = 0; },
       "high 0.001"},
      {[](ConstraintSettings& s) { s.window_low_ns = -2.5; }, "low at -high"},
      {[](ConstraintSettings& s) { s.window_low_ns = -5.5; s.max_window_widenings = 2; }, "low below -high"},
      {[](ConstraintSettings& s) { s.window_low_ns = 2.499; s.resolution_ps = 0.5; }, "low under high"},
      {[](ConstraintSettings& s) { s.resolution_ps = 3999.9; s.bracket_half_ps = 2000; }, "resolution under the window"},
      {[](ConstraintSettings& s) { s.max_steps = 1; s.resolution_ps = 2000; s.max_window_widenings = 0; s.bracket_half_ps = 1001; },
       "max_steps 1"},
      {[](ConstraintSettings& s) { s.max_steps = 19; }, "max_steps 19"},
      {[](ConstraintSettings& s) { s.max_window_widenings = 0; }, "max_window_widenings 0"},
      {[](ConstraintSettings& s) { s.max_window_widenings = 6; s.max_steps = 18; }, "max_window_widenings 6"},
      {[](ConstraintSettings& s) { s.max_reference_moves = 0; }, "max_reference_moves 0"},
      {[](ConstraintSettings& s) { s.max_reference_moves = 10; }, "max_reference_moves 10"},
      {[](ConstraintSettings& s) { s.pushout_pct = 100; }, "pushout_pct 100"},
      {[](ConstraintSettings& s) { s.pushout_pct = 0.001; }, "pushout_pct 0.001"},
      {[](ConstraintSettings& s) { s.q_load_pf = 1e-6; }, "q_load_pf 1e-6"},
      {[](ConstraintSettings& s) { s.scan_steps = 1; }, "scan_steps 1"},
      {[](ConstraintSettings& s) { s.scan_steps = 10; }, "scan_steps 10"},
      {[](ConstraintSettings& s) { s.liberty_criterion = ConstraintCriterion::pass_fail; }, "pass_fail"}};
  for (const auto& [change, label] : passing) {
    ConstraintSettings settings;
    change(settings);
    EXPECT_EQ(failure_of([&] { plan_constraint_search(settings); }), "") << label;
  }

  const double infinity = std::numeric_limits<double>::infinity();
  const std::pair<Change, const char*> failing[] = {
      {[](ConstraintSettings& s) { s.window_high_ns = 0; s.window_low_ns = -0.001; }, "window_high_ns: must lie above 0"},
      {[](ConstraintSettings& s) { s.window_low_ns = 2.5; }, "window_low_ns: must lie below window_high_ns"},
      {[](ConstraintSettings& s) { s.resolution_ps = 4000; }, "resolution_ps: must be narrower than the window"},
      {[](ConstraintSettings& s) { s.max_steps = 0; }, "max_steps: must lie in [1, 19]"},
      {[](ConstraintSettings& s) { s.max_steps = 20; }, "max_steps: must lie in [1, 19]"},
      {[](ConstraintSettings& s) { s.max_window_widenings = -1; }, "max_window_widenings: must lie in [0, 6]"},
      {[](ConstraintSettings& s) { s.max_window_widenings = 7; s.max_steps = 19; },
       "max_window_widenings: must lie in [0, 6]"},
      {[](ConstraintSettings& s) { s.max_reference_moves = -1; }, "max_reference_moves: must lie in [0, 10]"},
      {[](ConstraintSettings& s) { s.max_reference_moves = 11; }, "max_reference_moves: must lie in [0, 10]"},
      {[](ConstraintSettings& s) { s.pushout_pct = 0; }, "pushout_pct: must lie in (0, 100]"},
      {[](ConstraintSettings& s) { s.pushout_pct = 100.001; }, "pushout_pct: must lie in (0, 100]"},
      {[](ConstraintSettings& s) { s.q_load_pf = 0; }, "q_load_pf: must lie above 0"},
      {[](ConstraintSettings& s) { s.scan_steps = 0; }, "scan_steps: must lie in [1, 10]"},
      {[](ConstraintSettings& s) { s.scan_steps = 11; }, "scan_steps: must lie in [1, 10]"},
      {[=](ConstraintSettings& s) { s.window_high_ns = infinity; }, "window_high_ns: must be finite"},
      {[](ConstraintSettings& s) { s.q_load_pf = std::nan(""); }, "q_load_pf: must be finite"}};
  for (const auto& [change, expected] : failing) {
    ConstraintSettings settings;
    change(settings);
    const std::string message = failure_of([&] { plan_constraint_search(settings); });
    EXPECT_NE(message.find(std::string("constraint.") + expected), std::string::npos)
        << expected << "\nmessage: " << message;
  }
}

// Six digits of 0.44 ns may be off by 2.2e-6 ns, and the tolerance is 5.4e-6 ns
TEST(ConstraintPlan, PrintTolerance) {
  EXPECT_TRUE(matches_printed(0.44 + 5e-6, 0.44));
  EXPECT_TRUE(matches_printed(0.44, 0.44 + 5e-6));
  EXPECT_FALSE(matches_printed(0.44 + 6e-6, 0.44));
  EXPECT_FALSE(matches_printed(0.44, 0.44 + 6e-6));
  // Near zero the floor of 1e-6 holds
  EXPECT_TRUE(matches_printed(0.9e-6, 0));
  EXPECT_FALSE(matches_printed(1.1e-6, 0));
  // A value that is not finite matches nothing
  const double infinity = std::numeric_limits<double>::infinity();
  EXPECT_FALSE(matches_printed(2.5, infinity));
  EXPECT_FALSE(matches_printed(infinity, infinity));
  EXPECT_FALSE(matches_printed(std::nan(""), 2.5));
}

// ---------------------------------------------------------------------------
// Searches
// ---------------------------------------------------------------------------

// Setup-like: offsets at or above the boundary pass. Two points of unequal
// boundaries, read from one list in both orders; pushout and pass_fail of
// each point end apart.
TEST(ConstraintSearchRead, PassingSideAbove) {
  const ConstraintPlan plan = default_plan();
  for (const auto& records : {joined(session(0, kSetupPin), session(1, kLatePin)),
                              joined(session(1, kLatePin), session(0, kSetupPin))}) {
    for (const auto& [point, pin] : {std::pair{0, kSetupPin}, std::pair{1, kLatePin}}) {
      const ConstraintSearch pass_fail = search_of(records, point, ConstraintCriterion::pass_fail);
      EXPECT_EQ(pass_fail.criterion, ConstraintCriterion::pass_fail);
      EXPECT_EQ(pass_fail.passing_index, index_at_or_above(pin.capture_ns)) << point;
      EXPECT_EQ(pass_fail.failing_index, pass_fail.passing_index - 1);
      EXPECT_DOUBLE_EQ(pass_fail.passing_offset_ns, plan.offset_ns(pass_fail.passing_index));
      EXPECT_DOUBLE_EQ(pass_fail.failing_offset_ns, plan.offset_ns(pass_fail.failing_index));
      EXPECT_GE(pass_fail.passing_offset_ns, pin.capture_ns);
      EXPECT_LT(pass_fail.failing_offset_ns, pin.capture_ns);
      EXPECT_EQ(pass_fail.steps, 12);
      EXPECT_EQ(pass_fail.trace.size(), 14u);
      EXPECT_FALSE(pass_fail.captured_at_failing);
      EXPECT_DOUBLE_EQ(pass_fail.clk_q_at_passing_ns, printed(pin_clk_q_ns(pin, pass_fail.passing_offset_ns)));

      const ConstraintSearch pushout = search_of(records, point, ConstraintCriterion::pushout);
      EXPECT_EQ(pushout.criterion, ConstraintCriterion::pushout);
      EXPECT_EQ(pushout.passing_index, index_at_or_above(pin.pushout_ns)) << point;
      EXPECT_EQ(pushout.failing_index, pushout.passing_index - 1);
      EXPECT_GT(pushout.passing_index, pass_fail.passing_index + 20);
      // The pushout's failing step still captures, later than CLK to Q allows
      EXPECT_TRUE(pushout.captured_at_failing);
      EXPECT_LE(pushout.clk_q_at_passing_ns, printed(kLimitNs));
      EXPECT_DOUBLE_EQ(pushout.clk_q_at_passing_ns, printed(pin_clk_q_ns(pin, pushout.passing_offset_ns)));
    }
  }
}

// A result at a window end: the CLK to Q comes from step 1 where no
// midpoint passed, and the trace is kept in step order
TEST(ConstraintSearchRead, PassingBoundAtTheHighEnd) {
  const ConstraintPlan plan = default_plan();
  const MadeUpPin pin = {2.4995, 2.4995};
  const ConstraintSearch search = search_of(session(0, pin), 0, ConstraintCriterion::pass_fail);
  EXPECT_EQ(search.passing_index, plan.top_index);
  EXPECT_DOUBLE_EQ(search.clk_q_at_passing_ns, printed(pin_clk_q_ns(pin, 2.5)));
  for (std::size_t number = 0; number < search.trace.size(); ++number)
    EXPECT_EQ(search.trace[number].step, static_cast<int>(number));
  EXPECT_EQ(search.trace[1].index, plan.top_index);
  EXPECT_EQ(search.trace[13].low_index, plan.top_index - 2);
  EXPECT_EQ(search.trace[13].high_index, plan.top_index);
}

TEST(ConstraintSearchRead, WideningBracketFails) {
  const std::vector<CtRecord> lines = search_lines(0, ConstraintCriterion::pushout, kSetupPin);
  // The last step printed with a bracket two units wider
  std::vector<CtRecord> widened = lines;
  widened.back()["high_index"] += 2;
  EXPECT_NE(search_failure(widened).find("step 13: prints the bracket"), std::string::npos) << search_failure(widened);
  // A step run outside its bracket
  std::vector<CtRecord> outside = lines;
  CtRecord& last = outside.back();
  last["index"] = last["high_index"] + 1;
  last["offset_ns"] = printed(default_plan().offset_ns(static_cast<long>(last["index"])));
  EXPECT_NE(search_failure(outside).find("bisection step 13 ran at"), std::string::npos) << search_failure(outside);
  // A decision the next bracket does not follow
  std::vector<CtRecord> reversed = lines;
  CtRecord& seventh = reversed[7];
  seventh["low_index"] = lines[6].at("low_index");
  seventh["high_index"] = lines[6].at("high_index");
  EXPECT_NE(search_failure(reversed).find("step 7: prints the bracket"), std::string::npos) << search_failure(reversed);
  // The low end printed two units wider, and one unit narrower, with the high end as the trace gives it
  for (double change : {-2.0, 1.0}) {
    std::vector<CtRecord> low_off = lines;
    low_off.back()["low_index"] += change;
    EXPECT_NE(search_failure(low_off).find("step 13: prints the bracket"), std::string::npos)
        << search_failure(low_off);
  }
}

// Without widenings the deck stops after the two ends when they do not
// straddle, so the message is the straddle one and not a short step count
TEST(ConstraintSearchRead, WindowNotStraddlingFails) {
  ConstraintSettings settings;
  settings.max_window_widenings = 0;
  const ConstraintPlan plan = plan_constraint_search(settings);
  const MadeUpPin below = {-2.0, -1.9};  // the low end already passes
  const MadeUpPin above = {3.0, 3.1};    // the high end still fails
  for (const MadeUpPin& pin : {below, above}) {
    for (ConstraintCriterion criterion : {ConstraintCriterion::pushout, ConstraintCriterion::pass_fail}) {
      const MadeUpSession session = made_up_session(0, pin, plan);
      const std::vector<CtRecord>& lines =
          criterion == ConstraintCriterion::pushout ? session.pushout : session.pass_fail;
      ASSERT_EQ(lines.size(), 2u);
      const std::string message = failure_of([&] { search_of(session.all(), 0, criterion, plan); });
      EXPECT_NE(message.find("window [-1.5, 2.5] ns does not straddle"), std::string::npos) << message;
      EXPECT_NE(message.find("after 0 of 0 widenings"), std::string::npos) << message;
      EXPECT_EQ(message.find("midpoint"), std::string::npos) << message;
    }
  }
  const auto message_of = [&](const MadeUpPin& pin) {
    return failure_of(
        [&] { search_of(made_up_session(0, pin, plan).all(), 0, ConstraintCriterion::pass_fail, plan); });
  };
  EXPECT_NE(message_of(below).find("the low end passes and the high end passes"), std::string::npos);
  EXPECT_NE(message_of(above).find("the low end fails and the high end fails"), std::string::npos);
}

// A hold window whose low end passes widens by its width and then
// straddles; the result, its step count and the windows are the widened
// window's
TEST(ConstraintSearchRead, LowEndThatPassesWidensThenStraddles) {
  const MadeUpPin pin = {-2.0, -1.9};
  const MadeUpSession session = made_up_session(0, pin);
  const ConstraintPlan widened = default_plan().widened(true);
  for (ConstraintCriterion criterion : {ConstraintCriterion::pushout, ConstraintCriterion::pass_fail}) {
    const ConstraintSearch search = search_of(session.all(), 0, criterion);
    const double boundary_ns = criterion == ConstraintCriterion::pass_fail ? pin.capture_ns : pin.pushout_ns;
    EXPECT_EQ(search.widenings, 1);
    EXPECT_DOUBLE_EQ(search.window_low_ns, -5.5);
    EXPECT_DOUBLE_EQ(search.window_high_ns, 2.5);
    EXPECT_EQ(search.steps, 13);
    EXPECT_DOUBLE_EQ(search.unit_ns, default_plan().unit_ns);
    EXPECT_EQ(search.passing_index, index_at_or_above(boundary_ns, widened));
    EXPECT_GE(search.passing_offset_ns, boundary_ns);
    EXPECT_LT(search.failing_offset_ns, boundary_ns);
    ASSERT_EQ(search.trace.size(), 2u + 15u);  // two ends of window 0, then window 1
    EXPECT_EQ(search.trace[0].window, 0);
    EXPECT_EQ(search.trace[2].window, 1);
    EXPECT_EQ(search.trace[2].step, 0);
  }
  // The high end is unchanged, so the reference keeps its first try
  EXPECT_EQ(reference_of(session.all(), 0).tries.size(), 1u);
}

// A setup window whose high end fails widens there, and the reference
// moves beyond the new high end before the window's ends run again
TEST(ConstraintSearchRead, HighEndThatFailsWidensWithANewReference) {
  const MadeUpPin pin = {2.6, 2.7};
  const MadeUpSession session = made_up_session(0, pin);
  const ConstraintReference reference = reference_of(session.all(), 0);
  ASSERT_EQ(reference.tries.size(), 2u);
  EXPECT_DOUBLE_EQ(reference.tries[0].window_high_ns, 2.5);
  EXPECT_DOUBLE_EQ(reference.window_high_ns, 6.5);
  EXPECT_NEAR(reference.offset_ns, 6.5 + kDataRampNs / 2, 1e-5);
  for (ConstraintCriterion criterion : {ConstraintCriterion::pushout, ConstraintCriterion::pass_fail}) {
    const ConstraintSearch search = search_of(session.all(), 0, criterion);
    EXPECT_EQ(search.widenings, 1);
    EXPECT_DOUBLE_EQ(search.window_low_ns, -1.5);
    EXPECT_DOUBLE_EQ(search.window_high_ns, 6.5);
    EXPECT_EQ(search.trace.back().reference_try, 1);
  }
  EXPECT_EQ(search_of(session.all(), 0, ConstraintCriterion::pushout).trace[0].reference_try, 0);
}

// Unequal widenings in both directions: more at the low end than at the
// high end (the pass-fail search twice low, the pushout search once high),
// more at the high end (both searches once high), and as many at each end.
// A pushout boundary up to 5 ns first moves the reference out three times.
TEST(ConstraintSearchRead, UnequalWideningsInBothDirections) {
  struct Case {
    MadeUpPin pin;
    double pushout_low_ns, pushout_high_ns, pass_fail_low_ns, pass_fail_high_ns;
  };
  const Case cases[] = {{{-6.0, 3.0}, -1.5, 6.5, -13.5, 2.5},
                        {{2.6, 2.7}, -1.5, 6.5, -1.5, 6.5},
                        {{-2.0, 5.0}, -1.5, 6.5, -5.5, 2.5}};
  for (const Case& item : cases) {
    const std::vector<CtRecord> records = session(0, item.pin);
    const ConstraintSearch pushout = search_of(records, 0, ConstraintCriterion::pushout);
    const ConstraintSearch pass_fail = search_of(records, 0, ConstraintCriterion::pass_fail);
    EXPECT_DOUBLE_EQ(pushout.window_low_ns, item.pushout_low_ns) << item.pin.pushout_ns;
    EXPECT_DOUBLE_EQ(pushout.window_high_ns, item.pushout_high_ns) << item.pin.pushout_ns;
    EXPECT_DOUBLE_EQ(pass_fail.window_low_ns, item.pass_fail_low_ns) << item.pin.capture_ns;
    EXPECT_DOUBLE_EQ(pass_fail.window_high_ns, item.pass_fail_high_ns) << item.pin.capture_ns;
    EXPECT_GE(pushout.passing_offset_ns, item.pin.pushout_ns);
    EXPECT_LT(pushout.failing_offset_ns, item.pin.pushout_ns);
    EXPECT_GE(pass_fail.passing_offset_ns, item.pin.capture_ns);
    EXPECT_LT(pass_fail.failing_offset_ns, item.pin.capture_ns);
    EXPECT_DOUBLE_EQ(reference_of(records, 0).window_high_ns, item.pushout_high_ns);
  }
}

// After the fixed count of widenings a window that still does not
// straddle fails the search
TEST(ConstraintSearchRead, WindowNeverStraddlingFailsAfterTheCount) {
  const MadeUpPin pin = {-100.0, -99.9};
  const MadeUpSession session = made_up_session(0, pin);
  EXPECT_EQ(session.pass_fail.size(), 8u);  // four windows of two ends
  const std::string message = failure_of([&] { search_of(session.all(), 0, ConstraintCriterion::pass_fail); });
  EXPECT_NE(message.find("window 3 steps 0 and 1: window [-29.5, 2.5] ns does not straddle the boundary, the low end "
                         "passes and the high end passes, after 3 of 3 widenings"),
            std::string::npos)
      << message;
}

// A window printed other than the widenings give, one widened though it
// straddled, a midpoint before the last window, a gap in the numbers and
// too many widenings fail
TEST(ConstraintSearchRead, WideningFaultsFail) {
  const MadeUpPin pin = {-2.0, -1.9};
  const MadeUpSession session = made_up_session(0, pin);
  const auto failure_with = [&](const std::function<void(std::vector<CtRecord>&)>& change) {
    MadeUpSession changed = session;
    change(changed.pass_fail);
    return failure_of([&] { search_of(changed.all(), 0, ConstraintCriterion::pass_fail); });
  };
  EXPECT_EQ(failure_with([](std::vector<CtRecord>&) {}), "");

  // Window 1 printed as a second widening of the low end
  std::string message = failure_with([](std::vector<CtRecord>& lines) {
    for (CtRecord& line : lines)
      if (line.at("window") == 1) line["window_low_ns"] = -9.5;
  });
  EXPECT_NE(message.find("window 1 step 0: prints the window [-9.5, 2.5] ns, the widenings give [-5.5, 2.5] ns"),
            std::string::npos)
      << message;

  // Window 0 straddling, yet window 1 follows
  message = failure_with([](std::vector<CtRecord>& lines) {
    lines[0]["passed"] = 0;
    lines[0]["captured"] = 0;
    lines[0].erase("clk_q_ns");
  });
  EXPECT_NE(message.find("window 0: straddles the boundary yet window 1 follows"), std::string::npos) << message;

  // A midpoint in a window before the last
  message = failure_with([](std::vector<CtRecord>& lines) {
    CtRecord extra = lines[1];
    extra["step"] = 2;
    lines.push_back(extra);
  });
  EXPECT_NE(message.find("window 0: 3 step lines where a widened window has its two ends only"), std::string::npos)
      << message;

  // Window numbers with a gap
  message = failure_with([](std::vector<CtRecord>& lines) {
    for (CtRecord& line : lines)
      if (line.at("window") == 1) line["window"] = 2;
  });
  EXPECT_NE(message.find("window 2: found where window 1 belongs"), std::string::npos) << message;

  // More widenings than the plan allows
  ConstraintSettings settings;
  settings.max_window_widenings = 0;
  message = failure_of([&] {
    read_constraint_search(session.all(), 0, ConstraintCriterion::pass_fail, plan_constraint_search(settings),
                           reference_of(session.all(), 0));
  });
  EXPECT_NE(message.find("window 1: widened 1 times, more than max_window_widenings 0"), std::string::npos) << message;

  // Low end passing and high end failing cannot be mended
  message = failure_with([](std::vector<CtRecord>& lines) {
    lines.resize(2);
    lines[1]["passed"] = 0;
    lines[1]["captured"] = 0;
    lines[1].erase("clk_q_ns");
  });
  EXPECT_NE(message.find("the low end passes and the high end fails, which no widening mends"), std::string::npos)
      << message;
}

// Every step is judged against a flat try that lies beyond its window, and
// the pushout search's last window against the last try, ending at the
// reference's high end
TEST(ConstraintSearchRead, StepsStandOnAReferenceBeyondTheirWindow) {
  const MadeUpSession session = made_up_session(0, {2.6, 2.7});
  MadeUpSession changed = session;
  for (CtRecord& line : changed.pass_fail)
    if (line.at("window") == 1 && line.at("step") == 5) line["reference_try"] = 0;
  std::string message = failure_of([&] { search_of(changed.all(), 0, ConstraintCriterion::pass_fail); });
  EXPECT_NE(message.find("window 1 step 5: reference try 0 stands beyond 2.5 ns, below the window's high end 6.5 ns"),
            std::string::npos)
      << message;

  changed = session;
  changed.pushout.back()["reference_try"] = 7;
  message = failure_of([&] { search_of(changed.all(), 0, ConstraintCriterion::pushout); });
  EXPECT_NE(message.find("judged against reference try 7, which was not printed"), std::string::npos) << message;

  // A later flat try at a higher end that the pushout window never reached
  changed = made_up_session(0, {0.0703, 0.0950});
  CtRecord later = changed.reference.back();
  later["try"] = 1;
  later["window_high_ns"] = 6.5;
  later["offset_ns"] = printed(6.5 + kDataRampNs / 2);
  later["far_offset_ns"] = printed(6.5 + kDataRampNs * 3 / 2);
  changed.reference.push_back(later);
  for (CtRecord& line : changed.pushout) line["reference_try"] = 1;
  // Both searches stand on it, since it was printed before their steps
  EXPECT_EQ(failure_of([&] { search_of(changed.all(), 0, ConstraintCriterion::pushout); }), "");
  // Not on the try that it replaced
  for (CtRecord& line : changed.pushout) line["reference_try"] = 0;
  message = failure_of([&] { search_of(changed.all(), 0, ConstraintCriterion::pushout); });
  EXPECT_NE(message.find("window 0 step 0: judged against reference try 0, where try 1 was printed last before it"),
            std::string::npos)
      << message;

  // The pushout search's last window judged against an earlier try
  changed = session;
  for (CtRecord& line : changed.pushout)
    if (line.at("window") == 1) line["reference_try"] = 0;
  message = failure_of([&] { search_of(changed.all(), 0, ConstraintCriterion::pushout); });
  EXPECT_NE(message.find("below the window's high end"), std::string::npos) << message;
}

TEST(ConstraintSearchRead, StepCountFaultsFail) {
  const ConstraintPlan plan = default_plan();
  const auto longer = search_lines(0, ConstraintCriterion::pushout, kSetupPin, plan, 1);
  const auto shorter = search_lines(0, ConstraintCriterion::pushout, kSetupPin, plan, -1);
  EXPECT_NE(search_failure(longer).find("ran 13 midpoint steps, expected 12"), std::string::npos)
      << search_failure(longer);
  EXPECT_NE(search_failure(shorter).find("ran 11 midpoint steps, expected 12"), std::string::npos)
      << search_failure(shorter);
  EXPECT_EQ(search_failure(search_lines(0, ConstraintCriterion::pushout, kSetupPin)), "");

  // One end alone
  const auto lines = search_lines(0, ConstraintCriterion::pushout, kSetupPin);
  EXPECT_NE(search_failure({lines[0]}).find("fewer than the window's two ends"), std::string::npos);
  EXPECT_NE(search_failure({}).find("no step lines"), std::string::npos);
}

TEST(ConstraintSearchRead, StepNumberingFaultsFail) {
  const auto lines = search_lines(0, ConstraintCriterion::pushout, kSetupPin);
  std::vector<CtRecord> twice = lines;
  twice.push_back(lines[5]);
  EXPECT_NE(search_failure(twice).find("constraint point 0 pushout window 0 step 5: printed twice"), std::string::npos)
      << search_failure(twice);
  std::vector<CtRecord> gap = lines;
  gap.erase(gap.begin() + 5);
  EXPECT_NE(search_failure(gap).find("step 6: found where step 5 belongs"), std::string::npos) << search_failure(gap);
  std::vector<CtRecord> fraction = lines;
  fraction[4]["step"] = 4.5;
  EXPECT_NE(search_failure(fraction).find("step = 4.5 is not a whole number"), std::string::npos);
  // Lines in any order read alike
  std::vector<CtRecord> shuffled(lines.rbegin(), lines.rend());
  EXPECT_EQ(search_failure(shuffled), "");
}

TEST(ConstraintSearchRead, EndsOffTheWindowFail) {
  auto lines = search_lines(0, ConstraintCriterion::pushout, kSetupPin);
  lines[1]["index"] = 4095;
  EXPECT_NE(search_failure(lines).find("steps 0 and 1: indices 0 and 4095, not the window's ends 0 and 4096"),
            std::string::npos)
      << search_failure(lines);
  lines = search_lines(0, ConstraintCriterion::pushout, kSetupPin);
  lines[0]["index"] = 1;
  EXPECT_NE(search_failure(lines).find("not the window's ends"), std::string::npos);
}

TEST(ConstraintSearchRead, OffsetOffThePlanFails) {
  auto lines = search_lines(0, ConstraintCriterion::pushout, kSetupPin);
  lines[4]["offset_ns"] += 1e-4;
  EXPECT_NE(search_failure(lines).find("step 4: offset_ns"), std::string::npos) << search_failure(lines);
  // Six digits of the offset are enough
  lines = search_lines(0, ConstraintCriterion::pushout, kSetupPin);
  lines[4]["offset_ns"] = std::stod(fmt::format("{:.6g}", lines[4]["offset_ns"] * (1 + 4e-6)));
  EXPECT_EQ(search_failure(lines), "");
}

// R1: a step that did not capture prints no CLK to Q and is accepted
TEST(ConstraintSearchRead, MissingClkQOnlyWhereNotCaptured) {
  const auto lines = search_lines(0, ConstraintCriterion::pass_fail, kSetupPin);
  const std::size_t missed = line_where(lines, [](const CtRecord& line) { return line.at("captured") == 0; });
  const std::size_t caught = line_where(lines, [](const CtRecord& line) { return line.at("captured") == 1; });
  ASSERT_EQ(lines[missed].count("clk_q_ns"), 0u);
  EXPECT_EQ(search_failure(lines, ConstraintCriterion::pass_fail), "");

  auto changed = lines;
  changed[caught].erase("clk_q_ns");
  EXPECT_NE(search_failure(changed, ConstraintCriterion::pass_fail).find("captured=1 but no clk_q_ns"),
            std::string::npos);
  changed = lines;
  changed[missed]["clk_q_ns"] = 0.5;
  EXPECT_NE(search_failure(changed, ConstraintCriterion::pass_fail).find("captured=0 but a clk_q_ns is printed"),
            std::string::npos);
}

TEST(ConstraintSearchRead, GarbledFieldsFail) {
  const auto lines = search_lines(0, ConstraintCriterion::pushout, kSetupPin);
  const std::pair<std::function<void(CtRecord&)>, const char*> cases[] = {
      {[](CtRecord& line) { line["captured"] = 0.5; }, "step 6: captured = 0.5 is garbled"},
      {[](CtRecord& line) { line["captured"] = 2; }, "step 6: captured = 2 is garbled"},
      {[](CtRecord& line) { line.erase("captured"); }, "step 6: a CT line has no captured"},
      {[](CtRecord& line) { line["passed"] = 0.5; }, "step 6: passed = 0.5 is garbled"},
      {[](CtRecord& line) { line.erase("passed"); }, "step 6: a CT line has no passed"},
      {[](CtRecord& line) { line["pushout"] = 2; }, "pushout = 2 is garbled"},
      {[](CtRecord& line) { line.erase("low_index"); }, "step 6: a CT line has no low_index"},
      {[](CtRecord& line) { line["offset_ns"] = std::nan(""); }, "step 6: offset_ns = nan is not finite"},
      {[](CtRecord& line) { line.erase("point"); }, "a CT line has no point"}};
  for (const auto& [change, expected] : cases) {
    auto changed = lines;
    change(changed[6]);
    const std::string message = search_failure(changed);
    EXPECT_NE(message.find(expected), std::string::npos) << expected << "\nmessage: " << message;
  }
}

TEST(ConstraintSearchRead, PassedAgainstTheCriterionFails) {
  // pass_fail: a captured step that did not pass
  auto lines = search_lines(0, ConstraintCriterion::pass_fail, kSetupPin);
  std::size_t caught = line_where(lines, [](const CtRecord& line) { return line.at("captured") == 1; });
  lines[caught]["passed"] = 0;
  EXPECT_NE(search_failure(lines, ConstraintCriterion::pass_fail).find("passed=0 against the pass_fail criterion"),
            std::string::npos)
      << search_failure(lines, ConstraintCriterion::pass_fail);

  // pushout: captured late, past the limit, yet passed
  lines = search_lines(0, ConstraintCriterion::pushout, kSetupPin);
  const std::size_t late = line_where(lines, [](const CtRecord& line) {
    return line.at("captured") == 1 && line.at("clk_q_ns") > kLimitNs + 1e-4;
  });
  lines[late]["passed"] = 1;
  EXPECT_NE(search_failure(lines).find("passed=1 against the pushout criterion"), std::string::npos)
      << search_failure(lines);
  // pushout: in time, yet failed
  lines = search_lines(0, ConstraintCriterion::pushout, kSetupPin);
  caught = line_where(lines, [](const CtRecord& line) { return line.at("passed") == 1; });
  lines[caught]["passed"] = 0;
  EXPECT_NE(search_failure(lines).find("passed=0 against the pushout criterion"), std::string::npos);

  // captured=0 never passes, under either criterion
  for (ConstraintCriterion criterion : {ConstraintCriterion::pushout, ConstraintCriterion::pass_fail}) {
    lines = search_lines(0, criterion, kSetupPin);
    const std::size_t missed = line_where(lines, [](const CtRecord& line) { return line.at("captured") == 0; });
    lines[missed]["passed"] = 1;
    EXPECT_NE(search_failure(lines, criterion).find("passed=1 where captured=0, which always fails"),
              std::string::npos)
        << search_failure(lines, criterion);
  }
}

// Within the print tolerance of the limit the deck's decision stands
TEST(ConstraintSearchRead, PushoutAtTheLimitTakesTheDecksChoice) {
  const auto lines = search_lines(0, ConstraintCriterion::pushout, kSetupPin);
  const double limit_ns = printed(kLimitNs);
  const std::size_t passing = line_where(lines, [](const CtRecord& line) { return line.at("passed") == 1; });
  const std::size_t late = line_where(lines, [](const CtRecord& line) {
    return line.at("captured") == 1 && line.at("passed") == 0;
  });

  auto changed = lines;
  changed[passing]["clk_q_ns"] = limit_ns + 5e-6;
  changed[late]["clk_q_ns"] = limit_ns - 5e-6;
  EXPECT_EQ(search_failure(changed), "");

  changed = lines;
  changed[passing]["clk_q_ns"] = limit_ns + 6e-6;
  EXPECT_NE(search_failure(changed).find("passed=1 against the pushout criterion"), std::string::npos);
  changed = lines;
  changed[late]["clk_q_ns"] = limit_ns - 6e-6;
  EXPECT_NE(search_failure(changed).find("passed=0 against the pushout criterion"), std::string::npos);
}

// ---------------------------------------------------------------------------
// Reference
// ---------------------------------------------------------------------------

TEST(ConstraintReferenceRead, ReadsItsOwnPoint) {
  std::vector<CtRecord> records = joined(session(0, kSetupPin), session(1, kLatePin));
  records[0]["clock_slew_ns"] = 0.5;  // point 0's reference
  for (const auto& list : {records, std::vector<CtRecord>(records.rbegin(), records.rend())}) {
    const ConstraintReference zero = reference_of(list, 0);
    const ConstraintReference one = reference_of(list, 1);
    EXPECT_EQ(zero.point, 0);
    EXPECT_EQ(one.point, 1);
    EXPECT_DOUBLE_EQ(zero.clock_slew_ns, 0.5);
    EXPECT_DOUBLE_EQ(one.clock_slew_ns, 0.01);
    EXPECT_DOUBLE_EQ(zero.data_slew_ns, 0.5);
    EXPECT_DOUBLE_EQ(zero.data_ramp_ns, printed(kDataRampNs));
    EXPECT_DOUBLE_EQ(zero.window_high_ns, 2.5);
    EXPECT_EQ(zero.moves, 0);
    EXPECT_DOUBLE_EQ(zero.offset_ns, printed(2.5 + kDataRampNs / 2));
    EXPECT_DOUBLE_EQ(zero.far_offset_ns, printed(2.5 + kDataRampNs * 3 / 2));
    EXPECT_DOUBLE_EQ(zero.clk_q_ns, 0.4);
    EXPECT_DOUBLE_EQ(zero.pushout_limit_ns, 0.44);
    EXPECT_DOUBLE_EQ(zero.settle_ns, 3.02);
    EXPECT_EQ(zero.window_doublings, 0);
    EXPECT_DOUBLE_EQ(zero.step_ps, 1.2);
    EXPECT_EQ(zero.tries.size(), 1u);
  }
}

// A reference still moving one ramp later moves out by a ramp until flat:
// CLK to Q carries 0.035 ns more at 2.5 ns, e times less each 1 ns, so
// with ramps of 0.8333 ns the pairs differ by 3.1%, 1.4% and 0.61% of CLK
// to Q and the third is flat
TEST(ConstraintReferenceRead, ReferenceStillMovingMovesOut) {
  const MadeUpPin pin = kMovingPin;
  const std::vector<CtRecord> records = session(0, pin);
  const ConstraintReference reference = reference_of(records, 0);
  ASSERT_EQ(reference.tries.size(), 3u);
  EXPECT_FALSE(reference.tries[0].flat);
  EXPECT_FALSE(reference.tries[1].flat);
  EXPECT_EQ(reference.moves, 2);
  EXPECT_DOUBLE_EQ(reference.window_high_ns, 2.5);
  EXPECT_NEAR(reference.offset_ns, 2.5 + kDataRampNs / 2 + 2 * kDataRampNs, 1e-5);
  const double difference_pct = 100 * std::fabs(reference.far_clk_q_ns - reference.clk_q_ns) / reference.clk_q_ns;
  EXPECT_LE(difference_pct, reference_flat_pct(kPushoutPct));
  const auto& first = reference.tries[0];
  EXPECT_GT(100 * (*first.clk_q_ns - *first.far_clk_q_ns) / *first.clk_q_ns, 3.0);
  EXPECT_NEAR(reference.pushout_limit_ns, 1.1 * reference.clk_q_ns, 1e-5);
  // The searches judge against the last try
  EXPECT_EQ(search_of(records, 0, ConstraintCriterion::pushout).trace.front().reference_try, 2);
}

// One never flat fails after the fixed count of moves, and so does one
// that never captures
TEST(ConstraintReferenceRead, ReferenceNeverFlatFails) {
  const MadeUpPin pin = {0.0703, 0.0950, 1.0, 5.0};
  const MadeUpSession session = made_up_session(0, pin);
  EXPECT_EQ(session.reference.size(), 5u);
  EXPECT_TRUE(session.pushout.empty());
  const std::string message = failure_of([&] { reference_of(session.all(), 0); });
  EXPECT_NE(message.find("constraint point 0 reference: never flat within 1% after 4 moves of one data ramp"),
            std::string::npos)
      << message;

  const MadeUpSession late = made_up_session(0, {20.0, 20.1});
  const std::string late_message = failure_of([&] { reference_of(late.all(), 0); });
  EXPECT_NE(late_message.find("Q does not capture at offset_ns 6.25, half a data ramp and 4 ramps beyond the window's "
                              "high end 2.5, so no pushout limit exists"),
            std::string::npos)
      << late_message;

  // A deck that stopped moving before the count is caught the same way
  std::vector<CtRecord> short_of = made_up_session(0, pin).reference;
  short_of.resize(2);
  EXPECT_NE(failure_of([&] { reference_of(short_of, 0); }).find("never flat"), std::string::npos);
}

// The flat flag against the two CLK to Q figures, just either side of a
// tenth of the pushout percentage (1% of 0.4 ns is 4 ps), in both orders
TEST(ConstraintReferenceRead, FlatBoundJustEitherSide) {
  const std::vector<CtRecord> base = made_up_session(0, kSetupPin).reference;
  const auto failure_with = [&](double far_clk_q_ns, int flat) {
    std::vector<CtRecord> lines = base;
    lines[0]["far_clk_q_ns"] = far_clk_q_ns;
    lines[0]["flat"] = flat;
    if (flat == 0) lines[0].erase("pushout_limit_ns");
    return failure_of([&] { read_constraint_reference(lines, 0, default_plan(), kPushoutPct); });
  };
  for (double sign : {1.0, -1.0}) {
    EXPECT_EQ(failure_with(0.4 + sign * 0.0039, 1), "") << sign;
    EXPECT_NE(failure_with(0.4 + sign * 0.0041, 1).find("flat=1 where CLK to Q is 0.4 ns at"), std::string::npos)
        << sign;
    EXPECT_NE(failure_with(0.4 + sign * 0.0039, 0).find("flat=0 where CLK to Q is 0.4 ns at"), std::string::npos)
        << sign;
  }
  // Within print tolerance of the bound the deck's choice stands
  EXPECT_EQ(failure_with(0.4 + 0.004 + 2e-9, 1), "");
  const std::string message = failure_with(0.4 + 0.0041, 0);
  EXPECT_NE(message.find("never flat"), std::string::npos) << message;
}

// Tries follow one another by one move at the same high end after an
// unflat try, and by a higher end without moves after a flat one
TEST(ConstraintReferenceRead, TrySequenceFaultsFail) {
  const std::vector<CtRecord> lines = made_up_session(0, kMovingPin).reference;
  ASSERT_EQ(lines.size(), 3u);
  const auto failure_with = [&](const std::function<void(std::vector<CtRecord>&)>& change) {
    std::vector<CtRecord> changed = lines;
    change(changed);
    return failure_of([&] { read_constraint_reference(changed, 0, default_plan(), kPushoutPct); });
  };
  EXPECT_EQ(failure_with([](std::vector<CtRecord>&) {}), "");

  // A move skipped
  std::string message = failure_with([](std::vector<CtRecord>& changed) {
    changed[2]["moves"] = 3;
    changed[2]["offset_ns"] = printed(2.5 + kDataRampNs / 2 + 3 * kDataRampNs);
    changed[2]["far_offset_ns"] = printed(2.5 + kDataRampNs / 2 + 4 * kDataRampNs);
  });
  EXPECT_NE(message.find("try 2: at window_high_ns 2.5 with 3 moves after an unflat try at 2.5 with 1, not one more "
                         "move"),
            std::string::npos)
      << message;

  // A try after a flat one at the same high end
  message = failure_with([](std::vector<CtRecord>& changed) {
    CtRecord again = changed[2];
    again["try"] = 3;
    changed.push_back(again);
  });
  EXPECT_NE(message.find("try 3: at window_high_ns 2.5 with 2 moves after a flat try at 2.5, not a higher end without "
                         "moves"),
            std::string::npos)
      << message;

  // The first try off the window's high end, and moves past the plan's count
  message = failure_with([](std::vector<CtRecord>& changed) {
    changed.resize(1);
    changed[0]["window_high_ns"] = 3.0;
    changed[0]["offset_ns"] = printed(3.0 + kDataRampNs / 2);
    changed[0]["far_offset_ns"] = printed(3.0 + kDataRampNs * 3 / 2);
  });
  EXPECT_NE(message.find("try 0: at window_high_ns 3 with 0 moves, not the window's high end 2.5 with none"),
            std::string::npos)
      << message;
  ConstraintSettings settings;
  settings.max_reference_moves = 1;
  message = failure_of([&] { read_constraint_reference(lines, 0, plan_constraint_search(settings), kPushoutPct); });
  EXPECT_NE(message.find("try 2: 2 moves, more than max_reference_moves 1"), std::string::npos) << message;

  // Tries numbered with a gap, or twice
  message = failure_with([](std::vector<CtRecord>& changed) { changed[2]["try"] = 4; });
  EXPECT_NE(message.find("try 4: found where try 2 belongs"), std::string::npos) << message;
  message = failure_with([](std::vector<CtRecord>& changed) { changed[2]["try"] = 1; });
  EXPECT_NE(message.find("try 1: printed twice"), std::string::npos) << message;
}

TEST(ConstraintReferenceRead, FaultsFail) {
  const CtRecord line = made_up_session(0, kSetupPin).reference.front();
  auto reference_failure = [](const std::vector<CtRecord>& records, double pushout_pct = kPushoutPct) {
    return failure_of([&] { read_constraint_reference(records, 0, default_plan(), pushout_pct); });
  };
  EXPECT_EQ(reference_failure({line}), "");

  // None
  CtRecord other_point = line;
  other_point["point"] = 1;
  EXPECT_NE(reference_failure({other_point}).find("point 0 reference: no reference line"), std::string::npos);
  EXPECT_NE(reference_failure(session(1, kSetupPin)).find("no reference line"), std::string::npos);

  const std::pair<std::function<void(CtRecord&)>, const char*> cases[] = {
      {[](CtRecord& l) { l["captured"] = 0.5; }, "captured = 0.5 is garbled"},
      {[](CtRecord& l) { l["far_captured"] = 2; }, "far_captured = 2 is garbled"},
      {[](CtRecord& l) { l["flat"] = 0.5; }, "flat = 0.5 is garbled"},
      {[](CtRecord& l) { l.erase("captured"); }, "a CT line has no captured"},
      {[](CtRecord& l) { l.erase("clk_q_ns"); }, "captured=1 but no clk_q_ns"},
      {[](CtRecord& l) { l.erase("far_clk_q_ns"); }, "far_captured=1 but no far_clk_q_ns"},
      {[](CtRecord& l) { l.erase("pushout_limit_ns"); }, "flat=1 but no pushout_limit_ns"},
      {[](CtRecord& l) { l.erase("settle_ns"); }, "a CT line has no settle_ns"},
      {[](CtRecord& l) { l.erase("clock_slew_ns"); }, "a CT line has no clock_slew_ns"},
      {[](CtRecord& l) { l.erase("data_ramp_ns"); }, "a CT line has no data_ramp_ns"},
      {[](CtRecord& l) { l.erase("try"); }, "a CT line has no try"},
      {[](CtRecord& l) { l["data_ramp_ns"] = 0; }, "data_ramp_ns 0 is not positive"},
      {[](CtRecord& l) { l["step_ps"] = std::numeric_limits<double>::infinity(); }, "step_ps = inf is not finite"},
      {[](CtRecord& l) { l["window_doublings"] = 1.5; }, "window_doublings = 1.5 is not a whole number"},
      {[](CtRecord& l) { l["window_doublings"] = -1; }, "window_doublings = -1 is negative"},
      {[](CtRecord& l) { l["moves"] = -1; }, "moves = -1 is negative"},
      {[](CtRecord& l) { l["reference"] = 2; }, "reference is garbled"},
      {[](CtRecord& l) { l["offset_ns"] = 2.5; }, "offset_ns 2.5 is not window_high_ns 2.5 plus half the data ramp"},
      {[](CtRecord& l) { l["far_offset_ns"] = 2.5; }, "far_offset_ns 2.5 is not one data ramp"},
      {[](CtRecord& l) { l["clk_q_ns"] = 0; }, "clk_q_ns 0 is not positive"},
      {[](CtRecord& l) { l["pushout_limit_ns"] = 0.45; }, "pushout_limit_ns 0.45 is not clk_q_ns 0.4 plus 10%"},
      {[](CtRecord& l) { l["pushout_limit_ns"] = 0.44 + 6e-6; }, "is not clk_q_ns 0.4 plus 10%"},
      {[](CtRecord& l) { l["pushout_limit_ns"] = 0.44 - 6e-6; }, "is not clk_q_ns 0.4 plus 10%"}};
  for (const auto& [change, expected] : cases) {
    CtRecord changed = line;
    change(changed);
    const std::string message = reference_failure({changed});
    EXPECT_NE(message.find(expected), std::string::npos) << expected << "\nmessage: " << message;
  }

  // A limit printed on an unflat try, and a flat one where a run does not capture
  CtRecord changed = line;
  changed["far_captured"] = 0;
  changed.erase("far_clk_q_ns");
  EXPECT_NE(reference_failure({changed}).find("flat=1 where CLK to Q is 0.4 ns at"), std::string::npos)
      << reference_failure({changed});
  changed["flat"] = 0;
  EXPECT_NE(reference_failure({changed}).find("flat=0 but a pushout_limit_ns is printed"), std::string::npos);

  // The printed limit may be off by its own rounding
  for (double limit_ns : {0.44 + 5e-6, 0.44 - 5e-6}) {
    changed = line;
    changed["pushout_limit_ns"] = limit_ns;
    EXPECT_EQ(reference_failure({changed}), "") << limit_ns;
  }
  EXPECT_NE(reference_failure({line}, 0).find("pushout_pct 0 is not positive"), std::string::npos);
  EXPECT_NE(reference_failure({line}, 20).find("is not clk_q_ns 0.4 plus 20%"), std::string::npos);

  // Slews or ramp that change between tries
  std::vector<CtRecord> tries = made_up_session(0, kMovingPin).reference;
  tries[1]["data_slew_ns"] = 0.25;
  EXPECT_NE(reference_failure(tries).find("try 1: data_slew_ns 0.25 differs from try 0's 0.5"), std::string::npos)
      << reference_failure(tries);
}

// ---------------------------------------------------------------------------
// Brackets and agreement windows
// ---------------------------------------------------------------------------

// A bracket of +-100 ps around 0.09 ns straddles kSetupPin's pushout bound
// at 0.0950 ns and halves 8 times, to 0.78 ps
TEST(ConstraintSearchRead, BracketThatStraddlesIsBisected) {
  const SearchStart start{SearchStart::Kind::bracket, 0.09};
  const std::vector<CtRecord> lines = made_up_session(0, kSetupPin, default_plan(), 0, start).all();
  const ConstraintSearch search =
      read_constraint_search(lines, 0, ConstraintCriterion::pushout, default_plan(), reference_of(lines, 0), start);
  EXPECT_FALSE(search.fell_back);
  EXPECT_EQ(search.steps, 8);
  EXPECT_NEAR(search.window_low_ns, -0.01, 1e-12);
  EXPECT_NEAR(search.window_high_ns, 0.19, 1e-12);
  EXPECT_NEAR(search.unit_ns, 0.2 / 256, 1e-12);
  EXPECT_GE(search.passing_offset_ns, 0.0950 - search.unit_ns);
  EXPECT_LE(search.passing_offset_ns, 0.0950 + 2 * search.unit_ns);
}

// Around 1.0 ns both ends pass, so the bracket gives way to the full window
TEST(ConstraintSearchRead, BracketThatDoesNotStraddleFallsBackToTheFullWindow) {
  const SearchStart start{SearchStart::Kind::bracket, 1.0};
  const MadeUpSession session = made_up_session(0, kSetupPin, default_plan(), 0, start);
  const std::vector<CtRecord> lines = session.all();
  const ConstraintSearch search =
      read_constraint_search(lines, 0, ConstraintCriterion::pushout, default_plan(), reference_of(lines, 0), start);
  EXPECT_TRUE(search.fell_back);
  EXPECT_EQ(search.steps, 12);
  EXPECT_DOUBLE_EQ(search.window_low_ns, -1.5);
  EXPECT_DOUBLE_EQ(search.window_high_ns, 2.5);
  EXPECT_EQ(search.widenings, 0);

  // The same lines read as a full-window search fail on their start
  std::string message = failure_of([&] {
    read_constraint_search(lines, 0, ConstraintCriterion::pushout, default_plan(), reference_of(lines, 0));
  });
  EXPECT_NE(message.find("prints start=1, where the search starts with 0"), std::string::npos) << message;

  // A fallback window other than the full one fails
  MadeUpSession changed = session;
  for (CtRecord& line : changed.pushout)
    if (line.at("window") == 1) line["window_low_ns"] = -0.2;
  message = failure_of([&] {
    read_constraint_search(changed.all(), 0, ConstraintCriterion::pushout, default_plan(),
                           reference_of(changed.all(), 0), start);
  });
  EXPECT_NE(message.find("window 1 step 0: prints the window [-0.2, 2.5] ns, the widenings give [-1.5, 2.5] ns"),
            std::string::npos)
      << message;
}

// The agreement window below an anchor: pass-fail of kSetupPin at 0.0703 ns
// lies 25.9 ps below an anchor at the pushout bound 0.0962 ns
TEST(ConstraintSearchRead, AgreementWindowBelowTheAnchor) {
  const SearchStart start{SearchStart::Kind::below, 0.0962};
  const std::vector<CtRecord> lines = made_up_session(0, kSetupPin, default_plan(), 0, start).all();
  const ConstraintSearch search =
      read_constraint_search(lines, 0, ConstraintCriterion::pass_fail, default_plan(), reference_of(lines, 0), start);
  EXPECT_NEAR(search.window_low_ns, 0.0962 - 0.2, 1e-12);
  EXPECT_NEAR(search.window_high_ns, 0.0962, 1e-12);
  EXPECT_GE(search.passing_offset_ns, 0.0703 - search.unit_ns);
  EXPECT_LE(search.passing_offset_ns, 0.0703 + 2 * search.unit_ns);
  const std::string message = failure_of([&] {
    read_constraint_search(lines, 0, ConstraintCriterion::pass_fail, default_plan(), reference_of(lines, 0),
                           {SearchStart::Kind::above, 0.0962});
  });
  EXPECT_NE(message.find("the widenings give [0.0962, 0.2962] ns"), std::string::npos) << message;
}

// The top index gives the window's high end exactly: below an anchor at
// -0.0333984375 ns, low + 256 units lands at -0.03339843749999999, which a
// database read then found past the window
TEST(ConstraintPlan, TopIndexIsTheHighEndExactly) {
  const ConstraintPlan window = default_plan().first_window({SearchStart::Kind::below, -0.0333984375});
  ASSERT_EQ(window.top_index, 256);
  EXPECT_NE(window.window_low_ns + 256 * window.unit_ns, window.window_high_ns) << "the case no longer rounds";
  EXPECT_EQ(window.offset_ns(window.top_index), window.window_high_ns);
  EXPECT_EQ(window.offset_ns(0), window.window_low_ns);
  EXPECT_LE(window.offset_ns(window.top_index - 1), window.window_high_ns);
}
