// ---------------------------------------------------------------------------
// bisection_test.cpp - bisection traces and input-capacitance records
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>

#include "core/types.h"
#include "measure/bisection.h"
#include "test_support.h"

using namespace ct;
using ct::test::expect_error;

namespace {

// Trace of a search run the way the decks run it: both bounds, then
// `midpoints` halvings
std::vector<BisectionStep> trace(double low, double high, int midpoints,
                                 const std::function<bool(double)>& upper_side) {
  std::vector<BisectionStep> steps = {{low, upper_side(low)}, {high, upper_side(high)}};
  for (int index = 0; index < midpoints; ++index) {
    const double midpoint = (low + high) / 2;
    const bool upper = upper_side(midpoint);
    steps.push_back({midpoint, upper});
    if (upper) high = midpoint;
    else low = midpoint;
  }
  return steps;
}

// Thresholds in the lower and the upper half of [-2, 5]
const double kLow = -2;
const double kHigh = 5;
const double kResolution = 0.01;
const double kThresholds[] = {-0.55, 3.7};

}  // namespace

// Searches

// A setup-like search: values at or above the threshold pass, and the
// passing side is the high bound's
TEST(BisectionRead, PassingSideAbove) {
  const int midpoints = bisection_steps(kLow, kHigh, kResolution);
  EXPECT_EQ(midpoints, 10);  // 7 / 2^10 = 0.0068
  for (double threshold : kThresholds) {
    auto passes = [&](double value) { return value >= threshold; };
    const BisectionResult result = read_bisection(trace(kLow, kHigh, midpoints, passes), kLow, kHigh, midpoints);
    EXPECT_EQ(result.steps, midpoints);
    EXPECT_LE(result.high - result.low, kResolution);
    EXPECT_LT(result.low, threshold);
    EXPECT_GE(result.high, threshold);
    EXPECT_TRUE(passes(result.high));
    EXPECT_FALSE(passes(result.low));
    EXPECT_DOUBLE_EQ(result.value, (result.low + result.high) / 2);
    EXPECT_NEAR(result.value, threshold, kResolution / 2);
  }
}

// A hold-like search: values at or below the threshold pass, so the high
// bound's side is the failing one
TEST(BisectionRead, PassingSideBelow) {
  const int midpoints = bisection_steps(kLow, kHigh, kResolution);
  for (double threshold : kThresholds) {
    auto passes = [&](double value) { return value <= threshold; };
    auto upper_side = [&](double value) { return !passes(value); };
    const BisectionResult result =
        read_bisection(trace(kLow, kHigh, midpoints, upper_side), kLow, kHigh, midpoints);
    EXPECT_LE(result.low, threshold);
    EXPECT_GT(result.high, threshold);
    EXPECT_TRUE(passes(result.low));
    EXPECT_FALSE(passes(result.high));
    EXPECT_NEAR(result.value, threshold, kResolution / 2);
  }
}

TEST(BisectionRead, WindowNotStraddlingFails) {
  const int midpoints = bisection_steps(kLow, kHigh, kResolution);
  // Threshold below the window: the low bound is already on the upper side
  auto below = [](double value) { return value >= kLow - 1; };
  expect_error([&] { read_bisection(trace(kLow, kHigh, midpoints, below), kLow, kHigh, midpoints); },
               "does not straddle");
  // Threshold above the window: the high bound is still on the lower side
  auto above = [](double value) { return value >= kHigh + 1; };
  expect_error([&] { read_bisection(trace(kLow, kHigh, midpoints, above), kLow, kHigh, midpoints); },
               "does not straddle");
}

TEST(BisectionRead, MidpointOffTheBracketFails) {
  const int midpoints = bisection_steps(kLow, kHigh, kResolution);
  auto upper_side = [](double value) { return value >= 1.3; };
  std::vector<BisectionStep> steps = trace(kLow, kHigh, midpoints, upper_side);

  // Printing noise far below the tolerance is accepted
  std::vector<BisectionStep> printed = steps;
  printed[5].value *= 1 + 1e-11;
  EXPECT_NO_THROW(read_bisection(printed, kLow, kHigh, midpoints));

  // A step run at the wrong place is not
  std::vector<BisectionStep> moved = steps;
  moved[5].value += 1e-6;
  expect_error([&] { read_bisection(moved, kLow, kHigh, midpoints); }, "not at the midpoint");

  // Nor is a trace that took the other side once
  std::vector<BisectionStep> flipped = steps;
  flipped[4].upper_side = !flipped[4].upper_side;
  expect_error([&] { read_bisection(flipped, kLow, kHigh, midpoints); }, "not at the midpoint");
}

TEST(BisectionRead, StepCountFaultsFail) {
  const int midpoints = bisection_steps(kLow, kHigh, kResolution);
  auto upper_side = [](double value) { return value >= 2.2; };
  const std::vector<BisectionStep> steps = trace(kLow, kHigh, midpoints, upper_side);
  expect_error([&] { read_bisection(steps, kLow, kHigh, midpoints + 1); }, "expected 11");
  expect_error([&] { read_bisection(steps, kLow, kHigh, midpoints - 1); }, "expected 9");
  const std::vector<BisectionStep> longer = trace(kLow, kHigh, midpoints + 1, upper_side);
  expect_error([&] { read_bisection(longer, kLow, kHigh, midpoints); }, "ran 11 midpoint steps");
  expect_error([&] { read_bisection({steps[0]}, kLow, kHigh, 0); }, "fewer than its two bounds");
  expect_error([&] { read_bisection({}, kLow, kHigh, 0); }, "fewer than its two bounds");
  // The two bounds alone, with no midpoint asked for, are a whole search
  EXPECT_EQ(read_bisection({steps[0], steps[1]}, kLow, kHigh, 0).value, (kLow + kHigh) / 2);
}

TEST(BisectionRead, BadWindowOrValueFails) {
  auto upper_side = [](double value) { return value >= 2.2; };
  const std::vector<BisectionStep> steps = trace(kLow, kHigh, 3, upper_side);
  EXPECT_THROW(read_bisection(steps, kHigh, kLow, 3), Error);
  EXPECT_THROW(read_bisection(steps, kLow, kLow, 3), Error);
  EXPECT_THROW(read_bisection(steps, kLow, std::numeric_limits<double>::infinity(), 3), Error);
  std::vector<BisectionStep> broken = steps;
  broken[3].value = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(read_bisection(broken, kLow, kHigh, 3), Error);
  // The first two steps must sit on the bounds
  broken = steps;
  std::swap(broken[0], broken[1]);
  EXPECT_THROW(read_bisection(broken, kLow, kHigh, 3), Error);
}

// Step counts

TEST(BisectionSteps, ResolutionAtAndPastAPowerOfTwo) {
  EXPECT_EQ(bisection_steps(0, 1, 0.25), 2);
  EXPECT_EQ(bisection_steps(0, 1, 0.2499), 3);
  EXPECT_EQ(bisection_steps(0, 1, 0.5), 1);
  EXPECT_EQ(bisection_steps(0, 1, 1), 0);
  EXPECT_EQ(bisection_steps(0, 1, 2), 0);
  EXPECT_EQ(bisection_steps(3, 5, 0.25), 3);
  EXPECT_EQ(bisection_steps(3, 5, 0.2501), 3);
  EXPECT_EQ(bisection_steps(3, 5, 0.2499), 4);
  EXPECT_EQ(bisection_steps(0.05, 50, 0.01), 13);  // 49.95 / 2^13 = 0.0061
}

TEST(BisectionSteps, BadArgumentsFail) {
  const double infinity = std::numeric_limits<double>::infinity();
  EXPECT_THROW(bisection_steps(0, 1, 0), Error);
  EXPECT_THROW(bisection_steps(0, 1, -0.1), Error);
  EXPECT_THROW(bisection_steps(1, 1, 0.1), Error);
  EXPECT_THROW(bisection_steps(2, 1, 0.1), Error);
  EXPECT_THROW(bisection_steps(0, infinity, 0.1), Error);
  EXPECT_THROW(bisection_steps(0, 1, std::numeric_limits<double>::quiet_NaN()), Error);
}

// Input-capacitance records

namespace {

CtRecord line(double edge_rise, double step, double cap_ff, double t_cell_ps, double t_cap_ps, double charge_ff,
              double low_ff, double high_ff) {
  return {{"edge_rise", edge_rise}, {"step", step},           {"cap_ff", cap_ff}, {"t_cell_ps", t_cell_ps},
          {"t_cap_ps", t_cap_ps},   {"charge_ff", charge_ff}, {"low_ff", low_ff}, {"high_ff", high_ff}};
}

// Window 1 to 3 fF at 0.5 fF: two midpoints. CX gives 10 ps per fF; the
// pin's 22 ps on the rise lies between CX = 2 and 2.5 fF, its 17 ps on the
// fall between 1.5 and 2 fF.
InputCapSettings hand_settings() {
  InputCapSettings settings;
  settings.low_ff = 1;
  settings.high_ff = 3;
  settings.resolution_ff = 0.5;
  return settings;
}

std::vector<CtRecord> rise_lines() {
  return {line(1, 0, 1.0, 22, 10, 2.23, 1, 3), line(1, 1, 3.0, 22, 30, 2.22, 1, 3),
          line(1, 2, 2.0, 22, 20, 2.21, 1, 3), line(1, 3, 2.5, 22, 25, 2.21, 2, 3)};
}

std::vector<CtRecord> fall_lines() {
  return {line(0, 0, 1.0, 17, 10, 1.70, 1, 3), line(0, 1, 3.0, 17, 30, 1.70, 1, 3),
          line(0, 2, 2.0, 17, 20, 1.69, 1, 3), line(0, 3, 1.5, 17, 15, 1.69, 1, 2)};
}

std::vector<CtRecord> joined(std::vector<CtRecord> first, const std::vector<CtRecord>& second) {
  first.insert(first.end(), second.begin(), second.end());
  return first;
}

}  // namespace

TEST(BisectionInputCap, HandRecordsEitherEdgeFirst) {
  for (const auto& records : {joined(rise_lines(), fall_lines()), joined(fall_lines(), rise_lines())}) {
    const InputCapacitance cap = read_input_cap(records, hand_settings());
    // rise_capacitance: bracket [2, 2.5] fF
    EXPECT_DOUBLE_EQ(cap.rise.low_ff, 2.0);
    EXPECT_DOUBLE_EQ(cap.rise.high_ff, 2.5);
    EXPECT_NEAR(cap.rise.capacitance_pf, 0.00225, 1e-15);
    EXPECT_NEAR(cap.rise.charge_capacitance_pf, 0.00221, 1e-15);
    EXPECT_EQ(cap.rise.steps, 2);
    // fall_capacitance: bracket [1.5, 2] fF
    EXPECT_DOUBLE_EQ(cap.fall.low_ff, 1.5);
    EXPECT_DOUBLE_EQ(cap.fall.high_ff, 2.0);
    EXPECT_NEAR(cap.fall.capacitance_pf, 0.00175, 1e-15);
    EXPECT_NEAR(cap.fall.charge_capacitance_pf, 0.00169, 1e-15);
    // capacitance: the mean
    EXPECT_NEAR(cap.capacitance_pf(), 0.002, 1e-15);
  }
}

TEST(BisectionInputCap, LinesOutOfStepOrderAreSorted) {
  std::vector<CtRecord> records = joined(fall_lines(), rise_lines());
  std::reverse(records.begin(), records.end());
  EXPECT_NEAR(read_input_cap(records, hand_settings()).rise.capacitance_pf, 0.00225, 1e-15);
}

TEST(BisectionInputCap, MissingEdgeFails) {
  expect_error([] { read_input_cap(rise_lines(), hand_settings()); }, "no CT line of the fall edge");
  expect_error([] { read_input_cap(fall_lines(), hand_settings()); }, "no CT line of the rise edge");
}

TEST(BisectionInputCap, NoPinEdgeFails) {
  std::vector<CtRecord> rise = rise_lines();
  for (CtRecord& record : rise) record["t_cell_ps"] = 0;
  expect_error([&] { read_input_cap(joined(rise, fall_lines()), hand_settings()); },
               "t_cell_ps = 0 is not positive");
}

TEST(BisectionInputCap, ChangingPinEdgeFails) {
  std::vector<CtRecord> fall = fall_lines();
  fall[2]["t_cell_ps"] = 17.001;
  expect_error([&] { read_input_cap(joined(rise_lines(), fall), hand_settings()); }, "t_cell_ps is 17.001");
  // Printing noise well inside 1e-6 is the same edge
  fall[2]["t_cell_ps"] = 17 * (1 + 1e-8);
  EXPECT_NO_THROW(read_input_cap(joined(rise_lines(), fall), hand_settings()));
}

TEST(BisectionInputCap, LineFaultsFail) {
  // Bracket printed after the decision instead of before it
  std::vector<CtRecord> rise = rise_lines();
  rise[2]["low_ff"] = 2;
  expect_error([&] { read_input_cap(joined(rise, fall_lines()), hand_settings()); }, "prints the bracket");
  // Missing key
  rise = rise_lines();
  rise[1].erase("t_cap_ps");
  expect_error([&] { read_input_cap(joined(rise, fall_lines()), hand_settings()); }, "no t_cap_ps");
  // Step repeated or missing
  rise = rise_lines();
  rise[3]["step"] = 2;
  expect_error([&] { read_input_cap(joined(rise, fall_lines()), hand_settings()); }, "step 2 given twice");
  rise = rise_lines();
  rise.pop_back();
  expect_error([&] { read_input_cap(joined(rise, fall_lines()), hand_settings()); }, "expected 2");
  // An edge that is neither
  rise = rise_lines();
  rise[0]["edge_rise"] = 2;
  expect_error([&] { read_input_cap(joined(rise, fall_lines()), hand_settings()); }, "neither 1 nor 0");
  // A window that does not straddle the pin
  std::vector<CtRecord> fall = fall_lines();
  fall[0]["t_cap_ps"] = 17;
  expect_error([&] { read_input_cap(joined(rise_lines(), fall), hand_settings()); }, "does not straddle");
}
