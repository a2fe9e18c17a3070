// ---------------------------------------------------------------------------
// constraint_search_test.cpp - plan and step reader of constraint searches
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <limits>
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
// 12 midpoints and a unit of 4/4096 ns
ConstraintPlan default_plan() { return plan_constraint_search(ConstraintSettings{}); }

constexpr double kReferenceClkQNs = 0.4;
constexpr double kPushoutPct = 10;
const double kLimitNs = kReferenceClkQNs * (1 + kPushoutPct / 100);

// A made-up flop pin. Q captures from capture_ns into the passing side, and
// CLK to Q falls from above the pushout limit to the reference's across
// pushout_ns.
struct MadeUpPin {
  double capture_ns;
  double pushout_ns;
  bool passes_high = true;
};

double inside_ns(const MadeUpPin& pin, double boundary_ns, double offset_ns) {
  return pin.passes_high ? offset_ns - boundary_ns : boundary_ns - offset_ns;
}

bool captures(const MadeUpPin& pin, double offset_ns) { return inside_ns(pin, pin.capture_ns, offset_ns) >= 0; }

double pin_clk_q_ns(const MadeUpPin& pin, double offset_ns) {
  return kReferenceClkQNs +
         (kLimitNs - kReferenceClkQNs) * std::exp(-inside_ns(pin, pin.pushout_ns, offset_ns) / 0.05);
}

CtRecord reference_line(int point, const ConstraintPlan& plan) {
  return {{"point", point},
          {"reference", 1},
          {"clock_slew_ns", 0.01},
          {"data_slew_ns", 0.5},
          {"offset_ns", printed(plan.window_high_ns)},
          {"captured", 1},
          {"clk_q_ns", printed(kReferenceClkQNs)},
          {"pushout_limit_ns", printed(kLimitNs)},
          {"settle_ns", 3.02},
          {"window_doublings", 0},
          {"step_ps", 1.2}};
}

// Step lines of one search, run the way the deck runs it: both ends, and
// `midpoints` halvings only where the ends straddle
std::vector<CtRecord> search_lines(int point, ConstraintCriterion criterion, const MadeUpPin& pin,
                                   const ConstraintPlan& plan, int midpoints) {
  const bool pushout = criterion == ConstraintCriterion::pushout;
  std::vector<CtRecord> lines;
  double low_index = 0;
  double high_index = static_cast<double>(plan.top_index);
  auto run = [&](int step, double index) {
    const double offset_ns = plan.window_low_ns + index * plan.unit_ns;
    const bool captured = captures(pin, offset_ns);
    const double clk_q_ns = pin_clk_q_ns(pin, offset_ns);
    const bool passed = captured && !(pushout && clk_q_ns > kLimitNs);
    CtRecord line = {{"point", point},         {"pushout", pushout ? 1 : 0}, {"step", step},
                     {"index", index},         {"low_index", low_index},     {"high_index", high_index},
                     {"offset_ns", printed(offset_ns)}, {"captured", captured ? 1 : 0}, {"passed", passed ? 1 : 0}};
    if (captured) line["clk_q_ns"] = printed(clk_q_ns);
    lines.push_back(line);
    return passed == pin.passes_high;
  };

  const bool low_upper = run(0, 0);
  const bool high_upper = run(1, high_index);
  if (low_upper || !high_upper) return lines;
  for (int step = 2; step < 2 + midpoints; ++step) {
    const double index = (low_index + high_index) / 2;
    if (run(step, index)) high_index = index;
    else low_index = index;
  }
  return lines;
}

std::vector<CtRecord> search_lines(int point, ConstraintCriterion criterion, const MadeUpPin& pin) {
  return search_lines(point, criterion, pin, default_plan(), default_plan().steps);
}

// Reference and both searches of one point
std::vector<CtRecord> session(int point, const MadeUpPin& pin) {
  std::vector<CtRecord> records = {reference_line(point, default_plan())};
  for (ConstraintCriterion criterion : {ConstraintCriterion::pushout, ConstraintCriterion::pass_fail})
    for (const CtRecord& line : search_lines(point, criterion, pin)) records.push_back(line);
  return records;
}

std::vector<CtRecord> joined(std::vector<CtRecord> first, const std::vector<CtRecord>& second) {
  first.insert(first.end(), second.begin(), second.end());
  return first;
}

ConstraintReference reference_of(const std::vector<CtRecord>& records, int point) {
  return read_constraint_reference(records, point, default_plan(), kPushoutPct);
}

ConstraintSearch search_of(const std::vector<CtRecord>& records, int point, ConstraintCriterion criterion,
                           bool passes_high = true) {
  return read_constraint_search(records, point, criterion, default_plan(), reference_of(records, point),
                                passes_high);
}

// Message of reading the search of point 0 from records, "" when it reads
std::string search_failure(const std::vector<CtRecord>& records,
                           ConstraintCriterion criterion = ConstraintCriterion::pushout, bool passes_high = true) {
  return failure_of([&] {
    read_constraint_search(records, 0, criterion, default_plan(),
                           read_constraint_reference({reference_line(0, default_plan())}, 0, default_plan(),
                                                     kPushoutPct),
                           passes_high);
  });
}

// First index whose offset lies at or above offset_ns
long index_at_or_above(double offset_ns) {
  const ConstraintPlan plan = default_plan();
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
}

TEST(ConstraintPlan, ResolutionFloor) {
  ConstraintSettings settings;
  settings.resolution_ps = 0.1;
  EXPECT_EQ(plan_constraint_search(settings).steps, 16);  // 4000 ps / 2^16 = 0.061 ps
  settings.resolution_ps = 0.0999;
  expect_error([&] { plan_constraint_search(settings); }, "constraint.resolution_ps: must be at least 0.1 ps");
}

TEST(ConstraintPlan, StepCountAgainstMaxSteps) {
  ConstraintSettings settings;
  settings.max_steps = 12;
  EXPECT_EQ(plan_constraint_search(settings).steps, 12);
  settings.max_steps = 11;
  expect_error([&] { plan_constraint_search(settings); }, "needs 12 bisection steps, more than 11");

  // 100 ns at 0.2 ps needs 19 steps, the most the deck prints exactly
  settings.window_low_ns = -50;
  settings.window_high_ns = 50;
  settings.resolution_ps = 0.2;
  settings.max_steps = kMaxConstraintSteps;
  const ConstraintPlan plan = plan_constraint_search(settings);
  EXPECT_EQ(plan.steps, 19);
  EXPECT_EQ(plan.top_index, 524288);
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
      {[](ConstraintSettings& s) { s.window_high_ns = 0.001; s.window_low_ns = -0.001; }, "high 0.001"},
      {[](ConstraintSettings& s) { s.window_low_ns = -2.5; }, "low at -high"},
      {[](ConstraintSettings& s) { s.window_low_ns = 2.499; s.resolution_ps = 0.5; }, "low under high"},
      {[](ConstraintSettings& s) { s.resolution_ps = 3999.9; }, "resolution under the window"},
      {[](ConstraintSettings& s) { s.max_steps = 1; s.resolution_ps = 2000; }, "max_steps 1"},
      {[](ConstraintSettings& s) { s.max_steps = 19; }, "max_steps 19"},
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
      {[](ConstraintSettings& s) { s.window_low_ns = -2.5001; }, "window_low_ns: must not lie below -window_high_ns"},
      {[](ConstraintSettings& s) { s.resolution_ps = 4000; }, "resolution_ps: must be narrower than the window"},
      {[](ConstraintSettings& s) { s.max_steps = 0; }, "max_steps: must lie in [1, 19]"},
      {[](ConstraintSettings& s) { s.max_steps = 20; }, "max_steps: must lie in [1, 19]"},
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

// Hold-like in reverse: offsets at or below the boundary pass, so the
// passing bound is the bracket's low end
TEST(ConstraintSearchRead, PassingSideBelow) {
  const ConstraintPlan plan = default_plan();
  const MadeUpPin near = {-0.0371, -0.0600, false};
  const MadeUpPin far = {0.9876, 0.9000, false};
  for (const auto& records : {joined(session(3, near), session(4, far)), joined(session(4, far), session(3, near))}) {
    for (const auto& [point, pin] : {std::pair{3, near}, std::pair{4, far}}) {
      for (ConstraintCriterion criterion : {ConstraintCriterion::pass_fail, ConstraintCriterion::pushout}) {
        const double boundary_ns = criterion == ConstraintCriterion::pass_fail ? pin.capture_ns : pin.pushout_ns;
        const ConstraintSearch search = search_of(records, point, criterion, false);
        EXPECT_EQ(search.passing_index, index_at_or_above(boundary_ns) - 1) << point;
        EXPECT_EQ(search.failing_index, search.passing_index + 1);
        EXPECT_LE(search.passing_offset_ns, boundary_ns);
        EXPECT_GT(search.failing_offset_ns, boundary_ns);
        EXPECT_DOUBLE_EQ(search.passing_offset_ns, plan.offset_ns(search.passing_index));
        EXPECT_DOUBLE_EQ(search.clk_q_at_passing_ns, printed(pin_clk_q_ns(pin, search.passing_offset_ns)));
        EXPECT_EQ(search.captured_at_failing, criterion == ConstraintCriterion::pushout);
      }
    }
    // Read as the deck's own side, the same trace is wrong
    expect_error([&] { search_of(records, 3, ConstraintCriterion::pass_fail, true); }, "does not straddle");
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

// The deck stops after the two ends when they do not straddle, so the
// message is the straddle one and not a short step count
TEST(ConstraintSearchRead, WindowNotStraddlingFails) {
  const MadeUpPin below = {-2.0, -1.9};  // the low end already passes
  const MadeUpPin above = {3.0, 3.1};    // the high end still fails
  for (const MadeUpPin& pin : {below, above}) {
    for (ConstraintCriterion criterion : {ConstraintCriterion::pushout, ConstraintCriterion::pass_fail}) {
      const std::vector<CtRecord> lines = search_lines(0, criterion, pin);
      ASSERT_EQ(lines.size(), 2u);
      const std::string message = search_failure(lines, criterion);
      EXPECT_NE(message.find("window [-1.5, 2.5] ns does not straddle"), std::string::npos) << message;
      EXPECT_EQ(message.find("midpoint"), std::string::npos) << message;
    }
  }
  EXPECT_NE(search_failure(search_lines(0, ConstraintCriterion::pass_fail, below), ConstraintCriterion::pass_fail)
                .find("the low end passes and the high end passes"),
            std::string::npos);
  EXPECT_NE(search_failure(search_lines(0, ConstraintCriterion::pass_fail, above), ConstraintCriterion::pass_fail)
                .find("the low end fails and the high end fails"),
            std::string::npos);

  // With the passing side below, both ends passing or both failing
  const MadeUpPin low_side_above = {3.0, 2.9, false};
  const MadeUpPin low_side_below = {-2.0, -2.1, false};
  for (const MadeUpPin& pin : {low_side_above, low_side_below}) {
    const std::vector<CtRecord> lines = search_lines(0, ConstraintCriterion::pass_fail, pin);
    ASSERT_EQ(lines.size(), 2u);
    const std::string message = search_failure(lines, ConstraintCriterion::pass_fail, false);
    EXPECT_NE(message.find("does not straddle"), std::string::npos) << message;
    EXPECT_EQ(message.find("midpoint"), std::string::npos) << message;
  }
}

TEST(ConstraintSearchRead, StepCountFaultsFail) {
  const ConstraintPlan plan = default_plan();
  const auto longer = search_lines(0, ConstraintCriterion::pushout, kSetupPin, plan, plan.steps + 1);
  const auto shorter = search_lines(0, ConstraintCriterion::pushout, kSetupPin, plan, plan.steps - 1);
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
  EXPECT_NE(search_failure(twice).find("constraint point 0 pushout step 5: printed twice"), std::string::npos)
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
    EXPECT_DOUBLE_EQ(zero.offset_ns, 2.5);
    EXPECT_DOUBLE_EQ(zero.clk_q_ns, 0.4);
    EXPECT_DOUBLE_EQ(zero.pushout_limit_ns, 0.44);
    EXPECT_DOUBLE_EQ(zero.settle_ns, 3.02);
    EXPECT_EQ(zero.window_doublings, 0);
    EXPECT_DOUBLE_EQ(zero.step_ps, 1.2);
  }
}

TEST(ConstraintReferenceRead, FaultsFail) {
  const CtRecord line = reference_line(0, default_plan());
  auto reference_failure = [](const std::vector<CtRecord>& records, double pushout_pct = kPushoutPct) {
    return failure_of([&] { read_constraint_reference(records, 0, default_plan(), pushout_pct); });
  };
  EXPECT_EQ(reference_failure({line}), "");

  // None, or two
  EXPECT_NE(reference_failure({reference_line(1, default_plan())}).find("point 0 reference: no reference line"),
            std::string::npos);
  EXPECT_NE(reference_failure(session(1, kSetupPin)).find("no reference line"), std::string::npos);
  EXPECT_NE(reference_failure({line, line}).find("printed twice"), std::string::npos);

  // No capture at the high end, so no limit
  CtRecord changed = line;
  changed["captured"] = 0;
  changed.erase("clk_q_ns");
  changed.erase("pushout_limit_ns");
  EXPECT_NE(reference_failure({changed}).find("Q does not capture at offset_ns 2.5, the window's high end, so no "
                                              "pushout limit exists"),
            std::string::npos)
      << reference_failure({changed});

  const std::pair<std::function<void(CtRecord&)>, const char*> cases[] = {
      {[](CtRecord& l) { l["captured"] = 0.5; }, "captured = 0.5 is garbled"},
      {[](CtRecord& l) { l["captured"] = 2; }, "captured = 2 is garbled"},
      {[](CtRecord& l) { l.erase("captured"); }, "a CT line has no captured"},
      {[](CtRecord& l) { l.erase("clk_q_ns"); }, "a CT line has no clk_q_ns"},
      {[](CtRecord& l) { l.erase("pushout_limit_ns"); }, "a CT line has no pushout_limit_ns"},
      {[](CtRecord& l) { l.erase("settle_ns"); }, "a CT line has no settle_ns"},
      {[](CtRecord& l) { l.erase("clock_slew_ns"); }, "a CT line has no clock_slew_ns"},
      {[](CtRecord& l) { l["step_ps"] = std::numeric_limits<double>::infinity(); }, "step_ps = inf is not finite"},
      {[](CtRecord& l) { l["window_doublings"] = 1.5; }, "window_doublings = 1.5 is not a whole number"},
      {[](CtRecord& l) { l["window_doublings"] = -1; }, "window_doublings = -1 is negative"},
      {[](CtRecord& l) { l["reference"] = 2; }, "reference is garbled"},
      {[](CtRecord& l) { l["offset_ns"] = 2.49; }, "offset_ns 2.49 is not the window's high end 2.5"},
      {[](CtRecord& l) { l["clk_q_ns"] = 0; }, "clk_q_ns 0 is not positive"},
      {[](CtRecord& l) { l["pushout_limit_ns"] = 0.45; }, "pushout_limit_ns 0.45 is not clk_q_ns 0.4 plus 10%"},
      {[](CtRecord& l) { l["pushout_limit_ns"] = 0.44 + 6e-6; }, "is not clk_q_ns 0.4 plus 10%"},
      {[](CtRecord& l) { l["pushout_limit_ns"] = 0.44 - 6e-6; }, "is not clk_q_ns 0.4 plus 10%"}};
  for (const auto& [change, expected] : cases) {
    changed = line;
    change(changed);
    const std::string message = reference_failure({changed});
    EXPECT_NE(message.find(expected), std::string::npos) << expected << "\nmessage: " << message;
  }

  // The printed limit may be off by its own rounding
  for (double limit_ns : {0.44 + 5e-6, 0.44 - 5e-6}) {
    changed = line;
    changed["pushout_limit_ns"] = limit_ns;
    EXPECT_EQ(reference_failure({changed}), "") << limit_ns;
  }
  EXPECT_NE(reference_failure({line}, 0).find("pushout_pct 0 is not positive"), std::string::npos);
  EXPECT_NE(reference_failure({line}, 20).find("is not clk_q_ns 0.4 plus 20%"), std::string::npos);
}
