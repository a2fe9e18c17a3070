// ---------------------------------------------------------------------------
// refine_test.cpp - midpoint bound, axis split and the refinement loop
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <random>
#include <set>

#include "measure/refine.h"
#include "test_support.h"

namespace {

ct::RefineSettings full_bound() {
  ct::RefineSettings settings;
  settings.share_of_bound = 1.0;
  return settings;
}

ct::MidpointCheck check_of(double table_ns, double direct_ns, const ct::RefineSettings& settings) {
  ct::MidpointCheck check;
  check.table_ns = table_ns;
  check.direct_ns = direct_ns;
  check.allowed_ns = ct::allowed_error_ns(direct_ns, settings);
  return check;
}

}  // namespace

TEST(RefineBound, PercentBoundAboveFortyPicoseconds) {
  // 5% of 100 ps is 5 ps
  EXPECT_TRUE(check_of(0.1049, 0.1, full_bound()).passed());
  EXPECT_FALSE(check_of(0.1051, 0.1, full_bound()).passed());
  EXPECT_FALSE(check_of(0.0949, 0.1, full_bound()).passed());
}

TEST(RefineBound, TwoPicosecondsBelowFortyPicoseconds) {
  // 5% of 20 ps is 1 ps, so the 2 ps floor holds
  EXPECT_TRUE(check_of(0.0219, 0.020, full_bound()).passed());
  EXPECT_FALSE(check_of(0.0221, 0.020, full_bound()).passed());
}

TEST(RefineBound, ShareOfBoundTightens) {
  ct::RefineSettings settings;
  settings.share_of_bound = 0.8;
  // 0.8 x 5 ps = 4 ps
  EXPECT_TRUE(check_of(0.1039, 0.1, settings).passed());
  EXPECT_FALSE(check_of(0.1041, 0.1, settings).passed());
}

TEST(RefineAxis, MidpointsOfEveryInterval) {
  const std::vector<double> midpoints = ct::interval_midpoints({0.01, 0.03, 0.07});
  ASSERT_EQ(midpoints.size(), 2u);
  EXPECT_DOUBLE_EQ(midpoints[0], 0.02);
  EXPECT_DOUBLE_EQ(midpoints[1], 0.05);
}

TEST(RefineAxis, SplitFirstAndLastInterval) {
  const std::vector<double> refined = ct::with_midpoints({0.01, 0.03, 0.07, 0.15}, {0, 2});
  const std::vector<double> expected{0.01, 0.02, 0.03, 0.07, 0.11, 0.15};
  EXPECT_EQ(refined, expected);
}

TEST(RefineAxis, IntervalPastTheAxisFails) {
  EXPECT_THROW(ct::with_midpoints({0.01, 0.03}, {1}), ct::Error);
}

TEST(RefineSlowest, LargerDelayWinsInBothOrders) {
  const std::map<std::string, double> fast{{"cell_fall", 0.050}, {"fall_transition", 0.031},
                                           {"cell_rise", 0.090}, {"rise_transition", 0.060}};
  const std::map<std::string, double> slow{{"cell_fall", 0.070}, {"fall_transition", 0.029},
                                           {"cell_rise", 0.080}, {"rise_transition", 0.066}};
  for (const auto& states : {std::vector{fast, slow}, std::vector{slow, fast}}) {
    const std::map<std::string, double> slowest = ct::slowest_direct_ns(states);
    EXPECT_DOUBLE_EQ(slowest.at("cell_fall"), 0.070);
    // The transition follows the state of the larger delay, not the larger transition
    EXPECT_DOUBLE_EQ(slowest.at("fall_transition"), 0.029);
    EXPECT_DOUBLE_EQ(slowest.at("cell_rise"), 0.090);
    EXPECT_DOUBLE_EQ(slowest.at("rise_transition"), 0.060);
  }
}

TEST(RefineSlowest, OneEdgeOnlyAndNoStates) {
  const std::map<std::string, double> fall_only{{"cell_fall", 0.050}, {"fall_transition", 0.031}};
  const std::map<std::string, double> slowest = ct::slowest_direct_ns({fall_only});
  EXPECT_EQ(slowest.count("cell_rise"), 0u);
  EXPECT_THROW(ct::slowest_direct_ns({}), ct::Error);
}

// ---------------------------------------------------------------------------
// Refinement loop on made-up tables
// ---------------------------------------------------------------------------
// One state, A -> Y positive_unate when B, on slews 0.01 0.05 0.15 0.5 ns and
// loads 0.001 0.005 0.02 pF. Every made-up cell_rise stays below 40 ps, so
// the 2 ps floor sets the bound and 0.8 of it (1.6 ps) is the threshold.

namespace {

using DelayFunction = std::function<double(double slew_ns, double load_pf)>;

const std::vector<double> kSlewsNs{0.01, 0.05, 0.15, 0.5};
const std::vector<double> kLoadsPf{0.001, 0.005, 0.02};
constexpr double kThresholdNs = 0.0016;

double base_delay_ns(double slew_ns, double load_pf) { return 0.010 + 0.5 * load_pf + 0.004 * slew_ns; }

// Parabola zero at both ends of [low_ns, high_ns] and peak_ns at its middle.
// The bilinear table misses it at the interval's midpoint by exactly peak_ns,
// and at the midpoints of the halves by a quarter of that.
struct Bump {
  double low_ns;
  double high_ns;
  double peak_ns;
};

DelayFunction bumped(const std::vector<Bump>& bumps) {
  return [bumps](double slew_ns, double load_pf) {
    double delay_ns = base_delay_ns(slew_ns, load_pf);
    for (const Bump& bump : bumps)
      if (slew_ns > bump.low_ns && slew_ns < bump.high_ns) {
        const double width_ns = bump.high_ns - bump.low_ns;
        delay_ns += 4 * bump.peak_ns * (slew_ns - bump.low_ns) * (bump.high_ns - slew_ns) / (width_ns * width_ns);
      }
    return delay_ns;
  };
}

// Step of 8 ps + 0.2 ns/pF x load above slew 0.0731 ns. A cell holding the
// step misses at its midpoint by half the step however small it is split.
constexpr double kStepSlewNs = 0.0731;
double step_height_ns(double load_pf) { return 0.008 + 0.2 * load_pf; }

double stepped(double slew_ns, double load_pf) {
  return base_delay_ns(slew_ns, load_pf) + (slew_ns > kStepSlewNs ? step_height_ns(load_pf) : 0.0);
}

// Measurer of made-up points: cell_rise from the function, the other tables
// affine (so they never miss); keeps every call's blocks
struct MadeUpMeasurer {
  DelayFunction cell_rise_ns;
  std::function<bool(const ct::LoadDelayBlock&, double, double)> drop_point;
  std::vector<std::vector<ct::LoadDelayBlock>> calls;
  // Added to cell_rise of the unseen points only, by block
  std::function<double(const ct::LoadDelayBlock&, double, double)> unseen_offset_ns;
  // Per-state cell_rise, in place of cell_rise_ns where set
  std::function<double(const ct::ArcState&, double, double)> state_cell_rise_ns = nullptr;

  ct::BlockMeasurer measurer() {
    return [this](const std::vector<ct::LoadDelayBlock>& blocks) {
      calls.push_back(blocks);
      std::vector<ct::LoadDelayPoints> results;
      for (const auto& block : blocks) {
        ct::LoadDelayPoints points;
        points.state = block.state;
        points.tag = block.tag;
        points.deck_hash = "made_up_" + block.tag;
        for (double slew_ns : block.slews_ns)
          for (double load_pf : block.loads_pf) {
            if (drop_point && drop_point(block, slew_ns, load_pf)) continue;
            const bool unseen = block.tag.find("_unseen") != std::string::npos;
            const double offset_ns = unseen && unseen_offset_ns ? unseen_offset_ns(block, slew_ns, load_pf) : 0.0;
            points.values_ns[{slew_ns, load_pf}] = {
                {"cell_rise", (state_cell_rise_ns ? state_cell_rise_ns(block.state, slew_ns, load_pf)
                                                  : cell_rise_ns(slew_ns, load_pf)) +
                                  offset_ns},
                {"rise_transition", 0.020 + 1.5 * load_pf + 0.3 * slew_ns},
                {"cell_fall", 0.012 + 0.6 * load_pf + 0.01 * slew_ns},
                {"fall_transition", 0.015 + 1.2 * load_pf + 0.25 * slew_ns}};
          }
        results.push_back(std::move(points));
      }
      return results;
    };
  }
};

ct::ArcState state_a_when_b() {
  ct::ArcState state;
  state.related_pin = "A";
  state.output_pin = "Y";
  state.sense = ct::TimingSense::positive_unate;
  state.side = {{"B", true}};
  return state;
}

ct::RefinedLoadDelay refine(MadeUpMeasurer& measurer, int max_rounds = 3, int max_unseen_rounds = 2) {
  ct::LoadDelayCell cell;
  cell.cell = "made_up_and2";
  cell.grids[{"A", "Y"}] = {kSlewsNs, kLoadsPf};
  ct::ArcGroup group;
  group.related_pin = "A";
  group.output_pin = "Y";
  group.sense = ct::TimingSense::positive_unate;
  group.states = {state_a_when_b()};
  ct::RefineSettings settings;
  settings.max_rounds = max_rounds;
  settings.max_unseen_rounds = max_unseen_rounds;
  return ct::measure_load_delay_refined(cell, {group}, measurer.measurer(), settings);
}

const ct::Grid& grid_of(const ct::RefinedLoadDelay& result) { return result.grids.at({"A", "Y"}); }

void expect_axis(const std::vector<double>& axis, const std::vector<double>& expected) {
  ASSERT_EQ(axis.size(), expected.size());
  for (std::size_t index = 0; index < axis.size(); ++index) EXPECT_NEAR(axis[index], expected[index], 1e-12) << index;
}

// Midpoints (slew_ns, load_pf) of the cells whose cell_rise failed in a round
std::set<std::pair<double, double>> failed_cells(const ct::RefinedLoadDelay& result, int round) {
  std::set<std::pair<double, double>> cells;
  for (const auto& check : result.checks)
    if (check.round == round && !check.passed()) cells.insert({check.slew_ns, check.load_pf});
  return cells;
}

std::size_t checks_in_round(const ct::RefinedLoadDelay& result, int round) {
  std::size_t count = 0;
  for (const auto& check : result.checks) count += check.round == round;
  return count;
}

}  // namespace

TEST(RefineLoop, SplitsExactlyTheMissingCells) {
  // 10 ps on 0.05..0.15 ns: 10 ps at round 0, 2.5 ps at round 1, 0.625 ps at round 2
  MadeUpMeasurer measurer{bumped({{0.05, 0.15, 0.010}}), nullptr, {}, nullptr};
  const ct::RefinedLoadDelay result = refine(measurer);

  // Round 0: both cells of the middle row, split along index_1 only
  EXPECT_EQ(checks_in_round(result, 0), 6u * 4u);
  EXPECT_EQ(failed_cells(result, 0), (std::set<std::pair<double, double>>{{0.1, 0.003}, {0.1, 0.0125}}));
  ASSERT_GE(measurer.calls.size(), 3u);
  ASSERT_EQ(measurer.calls[2].size(), 1u);
  EXPECT_EQ(measurer.calls[2][0].tag, "r1_slews");
  expect_axis(measurer.calls[2][0].slews_ns, {0.1});
  expect_axis(measurer.calls[2][0].loads_pf, kLoadsPf);

  // Round 1: all four halves miss by 2.5 ps, so rows and columns split
  EXPECT_EQ(failed_cells(result, 1).size(), 4u);
  ASSERT_EQ(measurer.calls.size(), 7u);
  EXPECT_EQ(measurer.calls[6].at(0).tag, "u0_unseen");
  ASSERT_EQ(measurer.calls[4].size(), 2u);
  EXPECT_EQ(measurer.calls[4][0].tag, "r2_slews");
  expect_axis(measurer.calls[4][0].slews_ns, {0.075, 0.125});
  EXPECT_EQ(measurer.calls[4][1].tag, "r2_loads");
  expect_axis(measurer.calls[4][1].slews_ns, {0.01, 0.05, 0.1, 0.15, 0.5});
  expect_axis(measurer.calls[4][1].loads_pf, {0.003, 0.0125});

  // Round 2 passes
  EXPECT_TRUE(failed_cells(result, 2).empty());
  EXPECT_EQ(result.rounds, 2);
  EXPECT_FALSE(result.missed);
  const std::vector<std::string> added{
      "A -> Y: input_net_transition 0.1 ns (round 1)",
      "A -> Y: input_net_transition 0.075 ns (round 2)",
      "A -> Y: input_net_transition 0.125 ns (round 2)",
      "A -> Y: total_output_net_capacitance 0.003 pF (round 2)",
      "A -> Y: total_output_net_capacitance 0.0125 pF (round 2)"};
  EXPECT_EQ(result.added_points, added);
  expect_axis(grid_of(result).input_transition_ns, {0.01, 0.05, 0.075, 0.1, 0.125, 0.15, 0.5});
  expect_axis(grid_of(result).output_load_pf, {0.001, 0.003, 0.005, 0.0125, 0.02});
  const ct::Table2D& table = result.states.at(0).tables.at("cell_rise");
  expect_axis(table.index_1, grid_of(result).input_transition_ns);
  EXPECT_NEAR(table.at(3, 1), bumped({{0.05, 0.15, 0.010}})(0.1, 0.003), 1e-15);
}

TEST(RefineLoop, CellJustInsideThresholdIsNotSplit) {
  MadeUpMeasurer measurer{bumped({{0.05, 0.15, 0.999 * kThresholdNs}}), nullptr, {}, nullptr};
  const ct::RefinedLoadDelay result = refine(measurer);
  EXPECT_TRUE(failed_cells(result, 0).empty());
  EXPECT_EQ(result.rounds, 0);
  EXPECT_TRUE(result.added_points.empty());
  EXPECT_EQ(measurer.calls.size(), 3u);  // sweep, midpoints, unseen points
  expect_axis(grid_of(result).input_transition_ns, kSlewsNs);
  EXPECT_FALSE(result.missed);
}

TEST(RefineLoop, CellJustPastThresholdIsSplit) {
  MadeUpMeasurer measurer{bumped({{0.05, 0.15, 1.001 * kThresholdNs}}), nullptr, {}, nullptr};
  const ct::RefinedLoadDelay result = refine(measurer);
  EXPECT_EQ(failed_cells(result, 0), (std::set<std::pair<double, double>>{{0.1, 0.003}, {0.1, 0.0125}}));
  EXPECT_EQ(result.rounds, 1);
  EXPECT_EQ(result.added_points, (std::vector<std::string>{"A -> Y: input_net_transition 0.1 ns (round 1)"}));
  expect_axis(grid_of(result).input_transition_ns, {0.01, 0.05, 0.1, 0.15, 0.5});
  expect_axis(grid_of(result).output_load_pf, kLoadsPf);
  EXPECT_FALSE(result.missed);
}

TEST(RefineLoop, UnequalMissesInBothOrders) {
  // 12 ps and 8 ps: after one split 3 ps and 2 ps, both still past 1.6 ps
  for (bool larger_first : {true, false}) {
    const double low_peak_ns = larger_first ? 0.012 : 0.008;
    const double high_peak_ns = larger_first ? 0.008 : 0.012;
    MadeUpMeasurer measurer{bumped({{0.01, 0.05, low_peak_ns}, {0.15, 0.5, high_peak_ns}}), nullptr, {}, nullptr};
    const ct::RefinedLoadDelay result = refine(measurer, 1);
    SCOPED_TRACE(larger_first ? "larger first" : "larger second");

    EXPECT_EQ(result.added_points, (std::vector<std::string>{"A -> Y: input_net_transition 0.03 ns (round 1)",
                                                             "A -> Y: input_net_transition 0.325 ns (round 1)"}));
    EXPECT_EQ(failed_cells(result, 1).size(), 8u);
    EXPECT_TRUE(result.missed);
    EXPECT_NEAR(std::fabs(result.worst_miss.table_ns - result.worst_miss.direct_ns), 0.003, 1e-12);
    EXPECT_NEAR(ct::share_of_allowed(result.worst_miss), 0.003 / kThresholdNs, 1e-9);
    if (larger_first) {
      EXPECT_LT(result.worst_miss.slew_ns, 0.05);
    } else {
      EXPECT_GT(result.worst_miss.slew_ns, 0.15);
    }
  }
}

TEST(RefineLoop, StopsAfterMaxRounds) {
  MadeUpMeasurer measurer{stepped, nullptr, {}, nullptr};
  const ct::RefinedLoadDelay result = refine(measurer, 3);

  // A sweep and a midpoint run in each of rounds 0 to 3, then the unseen
  // points once, which split nothing more
  EXPECT_EQ(result.rounds, 3);
  ASSERT_EQ(measurer.calls.size(), 9u);
  EXPECT_EQ(measurer.calls[8].at(0).tag, "u0_unseen");
  EXPECT_EQ(result.miss_check, "midpoint");
  for (int round = 0; round <= 3; ++round) EXPECT_FALSE(failed_cells(result, round).empty()) << round;
  EXPECT_EQ(checks_in_round(result, 4), 0u);
  EXPECT_EQ(measurer.calls[6].at(0).tag, "r3_slews");
  EXPECT_EQ(measurer.calls[7].at(0).tag, "r3_check_rows");

  // Three refinements; the fourth split is not made
  expect_axis(grid_of(result).input_transition_ns, {0.01, 0.05, 0.0625, 0.075, 0.1, 0.15, 0.5});
  expect_axis(grid_of(result).output_load_pf,
              {0.001, 0.002, 0.003, 0.004, 0.005, 0.00875, 0.0125, 0.01625, 0.02});
  for (const auto& point : result.added_points) EXPECT_EQ(point.find("(round 4)"), std::string::npos) << point;
  EXPECT_TRUE(result.missed);
}

TEST(RefineLoop, MissAfterLastRoundIsMeasured) {
  // After one split the cell 0.05..0.1 ns still holds the step
  MadeUpMeasurer measurer{stepped, nullptr, {}, nullptr};
  ct::RefinedLoadDelay result;
  ASSERT_NO_THROW(result = refine(measurer, 1));
  ASSERT_TRUE(result.missed);
  EXPECT_EQ(result.rounds, 1);

  // Worst at the larger load's column: half of a step of 8 ps + 0.2 ns/pF x 0.0125 pF
  const ct::MidpointCheck& worst = result.worst_miss;
  EXPECT_EQ(worst.related_pin, "A");
  EXPECT_EQ(worst.output_pin, "Y");
  EXPECT_EQ(worst.table, "cell_rise");
  EXPECT_EQ(worst.when, "B");
  EXPECT_EQ(worst.round, 1);
  EXPECT_NEAR(worst.slew_ns, 0.075, 1e-12);
  EXPECT_NEAR(worst.load_pf, 0.0125, 1e-12);
  const double direct_ns = 0.010 + 0.5 * 0.0125 + 0.004 * 0.075 + 0.0105;
  EXPECT_NEAR(worst.direct_ns, direct_ns, 1e-12);
  EXPECT_NEAR(worst.table_ns, direct_ns - 0.00525, 1e-12);
  EXPECT_NEAR(worst.allowed_ns, kThresholdNs, 1e-15);
  EXPECT_NEAR(result.worst_miss_bound_ns, 0.002, 1e-15);

  // Tables on the last swept grid: index_1 split once, index_2 as given
  expect_axis(grid_of(result).input_transition_ns, {0.01, 0.05, 0.1, 0.15, 0.5});
  expect_axis(grid_of(result).output_load_pf, kLoadsPf);
  ASSERT_EQ(result.states.size(), 1u);
  EXPECT_EQ(result.states[0].tables.size(), 4u);
  const ct::Table2D& table = result.states[0].tables.at("cell_rise");
  expect_axis(table.index_1, {0.01, 0.05, 0.1, 0.15, 0.5});
  EXPECT_NEAR(table.at(2, 2), stepped(0.1, 0.02), 1e-15);
  EXPECT_EQ(result.states[0].deck_hash, "made_up_+made_up_r1_slews");
}

TEST(RefineLoop, MidpointMissingFromBlockFails) {
  MadeUpMeasurer measurer{bumped({}), nullptr, {}, nullptr};
  measurer.drop_point = [](const ct::LoadDelayBlock& block, double slew_ns, double load_pf) {
    return block.tag == "r0_check_rows" && std::fabs(slew_ns - 0.1) < 1e-12 && std::fabs(load_pf - 0.0125) < 1e-12;
  };
  ct::test::expect_error([&] { refine(measurer); }, "midpoint slew 0.1 ns, load 0.0125 pF of A -> Y was not run");
}

TEST(RefineLoop, MeasurerReturningFewerBlocksFails) {
  ct::LoadDelayCell cell;
  cell.cell = "made_up_and2";
  cell.grids[{"A", "Y"}] = {kSlewsNs, kLoadsPf};
  ct::ArcGroup group{"A", "Y", ct::TimingSense::positive_unate, {state_a_when_b()}};
  const ct::BlockMeasurer none = [](const std::vector<ct::LoadDelayBlock>&) {
    return std::vector<ct::LoadDelayPoints>{};
  };
  EXPECT_THROW(ct::measure_load_delay_refined(cell, {group}, none, ct::RefineSettings{}), ct::Error);
}

// ---------------------------------------------------------------------------
// Points that no refinement used
// ---------------------------------------------------------------------------

TEST(RefineUnseen, OneValueInsideEveryInterval) {
  const std::vector<double> axis{0.01, 0.05, 0.15, 0.5};
  std::mt19937_64 generator(7);
  const std::vector<double> values = ct::unseen_axis_ns(axis, generator);
  ASSERT_EQ(values.size(), 3u);
  for (std::size_t index = 0; index < values.size(); ++index) {
    const double width = axis[index + 1] - axis[index];
    EXPECT_GE(values[index], axis[index] + 0.1 * width) << index;
    EXPECT_LE(values[index], axis[index] + 0.9 * width) << index;
    EXPECT_GT(std::fabs(values[index] - 0.5 * (axis[index] + axis[index + 1])), 1e-6 * width) << index;
  }
  // Fixed by the seed, and another seed draws elsewhere
  std::mt19937_64 same(7), other(8);
  EXPECT_EQ(ct::unseen_axis_ns(axis, same), values);
  EXPECT_NE(ct::unseen_axis_ns(axis, other), values);
  EXPECT_THROW(ct::unseen_axis_ns({0.01}, generator), ct::Error);
  EXPECT_THROW(ct::unseen_axis_ns({0.05, 0.01}, generator), ct::Error);
}

TEST(RefineUnseen, NoUnseenPointWasARefinementPoint) {
  MadeUpMeasurer measurer{bumped({{0.05, 0.15, 0.010}}), nullptr, {}, nullptr};
  const ct::RefinedLoadDelay result = refine(measurer);
  std::set<std::pair<double, double>> refinement_points, unseen_points;
  for (const auto& call : measurer.calls)
    for (const auto& block : call)
      for (double slew_ns : block.slews_ns)
        for (double load_pf : block.loads_pf)
          (block.tag.find("_unseen") != std::string::npos ? unseen_points : refinement_points)
              .insert({slew_ns, load_pf});
  ASSERT_FALSE(unseen_points.empty());
  for (const auto& point : unseen_points) EXPECT_EQ(refinement_points.count(point), 0u);
  // Every interval of both final axes holds an unseen point
  const ct::Grid& grid = grid_of(result);
  EXPECT_EQ(unseen_points.size(), (grid.input_transition_ns.size() - 1) * (grid.output_load_pf.size() - 1));
  EXPECT_FALSE(result.missed);
  EXPECT_EQ(result.unseen_rounds, 1);
}

TEST(RefineUnseen, BoundJustInsidePassesAndJustPastSplits) {
  // The made-up tables are affine, so the unseen error is the offset; all
  // delays stay below 40 ps, so the bound is the 2 ps floor
  for (double share : {0.999, 1.001}) {
    MadeUpMeasurer measurer{base_delay_ns, nullptr, {}, [&](const ct::LoadDelayBlock& block, double, double) {
                              return block.tag == "u0_unseen" ? share * 0.002 : 0.0;
                            }};
    const ct::RefinedLoadDelay result = refine(measurer);
    SCOPED_TRACE(share);
    EXPECT_FALSE(result.missed);
    if (share < 1) {
      EXPECT_EQ(result.unseen_rounds, 1);
      EXPECT_TRUE(result.added_points.empty());
      continue;
    }
    // Every unseen point missed, so every interval of both axes was split
    // and a second draw judged the new grid
    EXPECT_EQ(result.unseen_rounds, 2);
    expect_axis(grid_of(result).input_transition_ns, {0.01, 0.03, 0.05, 0.1, 0.15, 0.325, 0.5});
    expect_axis(grid_of(result).output_load_pf, {0.001, 0.003, 0.005, 0.0125, 0.02});
    EXPECT_EQ(result.added_points.front(), "A -> Y: input_net_transition 0.03 ns (unseen round 0)");
    EXPECT_EQ(result.added_points.back(), "A -> Y: total_output_net_capacitance 0.0125 pF (unseen round 0)");
    ASSERT_EQ(measurer.calls.size(), 6u);
    EXPECT_EQ(measurer.calls[3].at(0).tag, "r1_slews");
    EXPECT_EQ(measurer.calls[5].at(0).tag, "u1_unseen");
  }
}

TEST(RefineUnseen, MissAfterLastUnseenRoundIsMeasured) {
  // 5 ps below 0.1 ns and 9 ps above it, or the other way round: the worst
  // miss is the 9 ps wherever it lies
  for (bool larger_above : {true, false}) {
    MadeUpMeasurer measurer{base_delay_ns, nullptr, {}, [&](const ct::LoadDelayBlock&, double slew_ns, double) {
                              return (slew_ns > 0.1) == larger_above ? 0.009 : 0.005;
                            }};
    const ct::RefinedLoadDelay result = refine(measurer, 3, 1);
    SCOPED_TRACE(larger_above ? "larger above" : "larger below");
    ASSERT_TRUE(result.missed);
    EXPECT_EQ(result.miss_check, "unseen");
    EXPECT_EQ(result.unseen_rounds, 2);
    EXPECT_EQ(result.worst_miss.round, 1);
    EXPECT_EQ(result.worst_miss.table, "cell_rise");
    EXPECT_NEAR(result.worst_miss.direct_ns - result.worst_miss.table_ns, 0.009, 1e-12);
    EXPECT_NEAR(result.worst_miss_bound_ns, 0.002, 1e-15);
    EXPECT_EQ(result.worst_miss.slew_ns > 0.1, larger_above);
    // The regression of each delay table is printed beside its table's error
    for (const auto& check : result.unseen)
      EXPECT_EQ(check.has_regression, check.point.table == "cell_rise" || check.point.table == "cell_fall");
  }
}

// A flop's rising_edge state holds B where its data pin is captured; its
// tables are written with no when, so its checks name none either, while a
// combinational state's checks keep its when
TEST(RefineLoop, FlopChecksNameTheWrittenGroupsWhen) {
  MadeUpMeasurer measurer{base_delay_ns, {}, {}, {}};
  ct::LoadDelayCell cell;
  cell.cell = "made_up_flop";
  cell.grids[{"A", "Y"}] = {kSlewsNs, kLoadsPf};
  ct::ArcState clocked = state_a_when_b();
  clocked.sense = ct::TimingSense::non_unate;
  clocked.timing_type = "rising_edge";
  clocked.clock_pin = "A";
  clocked.data_pin = "D";
  const ct::ArcGroup group{"A", "Y", ct::TimingSense::non_unate, {clocked}};
  const ct::RefinedLoadDelay flop = ct::measure_load_delay_refined(cell, {group}, measurer.measurer(), {});
  ASSERT_FALSE(flop.checks.empty());
  ASSERT_FALSE(flop.unseen.empty());
  for (const auto& check : flop.checks) EXPECT_EQ(check.when, "");
  for (const auto& check : flop.unseen) EXPECT_EQ(check.point.when, "");
  MadeUpMeasurer plain_measurer{base_delay_ns, {}, {}, {}};
  const ct::RefinedLoadDelay plain = refine(plain_measurer);
  for (const auto& check : plain.checks) EXPECT_EQ(check.when, "B");
}

// ---------------------------------------------------------------------------
// Acceptance after the last round
// ---------------------------------------------------------------------------
// With no refinement round left, a midpoint error between the trigger
// (1.6 ps) and the bound (2 ps) is written; only one past 2 ps is a miss.

TEST(RefineLastRound, WithinTheBoundIsWritten) {
  // 0.9 of the bound, and 0.999 just inside it
  for (double share : {0.9, 0.999}) {
    MadeUpMeasurer measurer{bumped({{0.05, 0.15, share * 0.002}}), nullptr, {}, nullptr};
    const ct::RefinedLoadDelay result = refine(measurer, 0);
    SCOPED_TRACE(share);
    EXPECT_EQ(failed_cells(result, 0), (std::set<std::pair<double, double>>{{0.1, 0.003}, {0.1, 0.0125}}));
    EXPECT_EQ(result.rounds, 0);
    EXPECT_TRUE(result.added_points.empty());
    expect_axis(grid_of(result).input_transition_ns, kSlewsNs);
    EXPECT_FALSE(result.missed);
    EXPECT_EQ(result.miss_check, "");
    EXPECT_EQ(result.unseen_rounds, 1);
  }
}

TEST(RefineLastRound, JustPastTheBoundIsMissed) {
  MadeUpMeasurer measurer{bumped({{0.05, 0.15, 1.001 * 0.002}}), nullptr, {}, nullptr};
  const ct::RefinedLoadDelay result = refine(measurer, 0);
  ASSERT_TRUE(result.missed);
  EXPECT_EQ(result.miss_check, "midpoint");
  EXPECT_TRUE(result.added_points.empty());
  EXPECT_NEAR(result.worst_miss.slew_ns, 0.1, 1e-12);
  EXPECT_NEAR(result.worst_miss.direct_ns - result.worst_miss.table_ns, 1.001 * 0.002, 1e-12);
  EXPECT_NEAR(result.worst_miss_bound_ns, 0.002, 1e-15);
}

TEST(RefineLastRound, UnequalErrorsInBothOrders) {
  // Bumps on 0.01..0.05 ns and 0.15..0.5 ns, midpoints 0.03 and 0.325 ns.
  // The worst miss is the larger share past the bound wherever it lies, and
  // a cell within the bound never stands as the worst
  struct Case {
    double low_share;
    double high_share;
  };
  for (const Case& shares : {Case{0.9, 1.001}, Case{1.001, 0.9}, Case{1.05, 1.2}, Case{1.2, 1.05}}) {
    MadeUpMeasurer measurer{
        bumped({{0.01, 0.05, shares.low_share * 0.002}, {0.15, 0.5, shares.high_share * 0.002}}), nullptr, {},
        nullptr};
    const ct::RefinedLoadDelay result = refine(measurer, 0);
    SCOPED_TRACE(std::to_string(shares.low_share) + " below, " + std::to_string(shares.high_share) + " above");
    ASSERT_TRUE(result.missed);
    EXPECT_EQ(result.miss_check, "midpoint");
    const double worst_share = std::max(shares.low_share, shares.high_share);
    EXPECT_NEAR(result.worst_miss.slew_ns, shares.low_share > shares.high_share ? 0.03 : 0.325, 1e-12);
    EXPECT_NEAR(result.worst_miss.direct_ns - result.worst_miss.table_ns, worst_share * 0.002, 1e-12);
  }
}

// ---------------------------------------------------------------------------
// Slowest table of two crossing states
// ---------------------------------------------------------------------------
// States B and !B of A -> Y, cell_rise base +- k (slew - 0.1 ns): each state is
// affine, so its own table is exact everywhere, while the entry-wise slowest
// is base + k |slew - 0.1 ns| with its kink inside the cell 0.05..0.15 ns. The
// bilinear slowest table misses there by k x 0.05 ns at the midpoint.

namespace {

ct::ArcState state_a_when_not_b() {
  ct::ArcState state = state_a_when_b();
  state.side = {{"B", false}};
  return state;
}

MadeUpMeasurer crossing_measurer(double slope_ns_per_ns) {
  MadeUpMeasurer measurer{base_delay_ns, nullptr, {}, nullptr};
  measurer.state_cell_rise_ns = [slope_ns_per_ns](const ct::ArcState& state, double slew_ns, double load_pf) {
    const double sign = state.side.at(0).second ? 1.0 : -1.0;
    return base_delay_ns(slew_ns, load_pf) + sign * slope_ns_per_ns * (slew_ns - 0.1);
  };
  return measurer;
}

ct::RefinedLoadDelay refine_crossing(MadeUpMeasurer& measurer, bool b_first, int max_rounds,
                                     int max_unseen_rounds) {
  ct::LoadDelayCell cell;
  cell.cell = "made_up_crossing";
  cell.grids[{"A", "Y"}] = {kSlewsNs, kLoadsPf};
  ct::ArcGroup group{"A", "Y", ct::TimingSense::positive_unate, {state_a_when_b(), state_a_when_not_b()}};
  if (!b_first) std::swap(group.states[0], group.states[1]);
  ct::RefineSettings settings;
  settings.max_rounds = max_rounds;
  settings.max_unseen_rounds = max_unseen_rounds;
  return ct::measure_load_delay_refined(cell, {group}, measurer.measurer(), settings);
}

}  // namespace

TEST(RefineSlowestTable, CrossingStatesSplitWhereOnlyTheSlowestMisses) {
  // k = 0.04: the slowest misses by 2 ps at slew 0.1 ns, past the 1.6 ps trigger
  for (bool b_first : {true, false}) {
    MadeUpMeasurer measurer = crossing_measurer(0.04);
    const ct::RefinedLoadDelay result = refine_crossing(measurer, b_first, 3, 2);
    SCOPED_TRACE(b_first ? "B first" : "!B first");

    std::set<std::pair<double, double>> failed;
    for (const auto& check : result.checks) {
      if (check.passed()) continue;
      EXPECT_EQ(check.when, "");
      EXPECT_EQ(check.table, "cell_rise");
      EXPECT_EQ(check.round, 0);
      EXPECT_NEAR(check.table_ns - check.direct_ns, 0.002, 1e-12);
      failed.insert({check.slew_ns, check.load_pf});
    }
    EXPECT_EQ(failed, (std::set<std::pair<double, double>>{{0.1, 0.003}, {0.1, 0.0125}}));
    EXPECT_EQ(result.added_points, (std::vector<std::string>{"A -> Y: input_net_transition 0.1 ns (round 1)"}));
    EXPECT_EQ(result.rounds, 1);
    EXPECT_FALSE(result.missed);
  }
}

TEST(RefineSlowestTable, CrossingStatesMissAtAnUnseenPointAfterTheLastRound) {
  // k = 0.03 leaves 1.5 ps at the midpoint, inside the trigger. Both states'
  // unseen cell_rise lie 1.9 ps below their tables, inside the 2 ps bound,
  // so the slowest misses by 1.9 ps plus its chord error, at least 0.3 ps
  // in the middle 80% of the cell, while every state passes
  for (bool b_first : {true, false}) {
    MadeUpMeasurer measurer = crossing_measurer(0.03);
    measurer.unseen_offset_ns = [](const ct::LoadDelayBlock&, double, double) { return -0.0019; };
    const ct::RefinedLoadDelay result = refine_crossing(measurer, b_first, 3, 0);
    SCOPED_TRACE(b_first ? "B first" : "!B first");

    for (const auto& check : result.checks) EXPECT_TRUE(check.passed()) << check.when << " " << check.slew_ns;
    EXPECT_TRUE(result.added_points.empty());
    ASSERT_TRUE(result.missed);
    EXPECT_EQ(result.miss_check, "unseen");
    EXPECT_EQ(result.worst_miss.when, "");
    EXPECT_EQ(result.worst_miss.table, "cell_rise");
    EXPECT_GT(result.worst_miss.slew_ns, 0.05);
    EXPECT_LT(result.worst_miss.slew_ns, 0.15);
    EXPECT_GT(result.worst_miss.table_ns - result.worst_miss.direct_ns, 0.0022 - 1e-12);
    for (const auto& check : result.unseen) {
      if (check.point.when.empty()) continue;
      EXPECT_TRUE(check.point.passed()) << check.point.when << " " << check.point.slew_ns;
    }

    // With an unseen round left, the cell holding the point is split at
    // its midpoint, the kink, and the new grid passes
    MadeUpMeasurer again = crossing_measurer(0.03);
    again.unseen_offset_ns = measurer.unseen_offset_ns;
    const ct::RefinedLoadDelay split = refine_crossing(again, b_first, 3, 2);
    EXPECT_FALSE(split.missed);
    EXPECT_EQ(split.unseen_rounds, 2);
    EXPECT_EQ(split.added_points.front(), "A -> Y: input_net_transition 0.1 ns (unseen round 0)");
  }
}

TEST(RefineLastRound, CellWithinTheBoundIsNotCheckedAgain) {
  // 0.9 of the bound on 0.05..0.15 ns is written after round 0. An unseen
  // miss above 0.15 ns and below 0.005 pF then splits that slew interval and
  // that load interval only, so the cell 0.05..0.15 ns, 0.005..0.02 pF keeps
  // its bounds, and its midpoint must not be run again
  MadeUpMeasurer measurer{bumped({{0.05, 0.15, 0.9 * 0.002}}), nullptr, {},
                          [](const ct::LoadDelayBlock& block, double slew_ns, double load_pf) {
                            return block.tag == "u0_unseen" && slew_ns > 0.15 && load_pf < 0.005 ? 0.0025 : 0.0;
                          }};
  const ct::RefinedLoadDelay result = refine(measurer, 0);
  EXPECT_FALSE(result.missed);
  EXPECT_EQ(result.unseen_rounds, 2);
  expect_axis(grid_of(result).input_transition_ns, {0.01, 0.05, 0.15, 0.325, 0.5});
  expect_axis(grid_of(result).output_load_pf, {0.001, 0.003, 0.005, 0.02});
  std::size_t rechecked = 0;
  for (const auto& check : result.checks)
    rechecked += check.round > 0 && std::fabs(check.slew_ns - 0.1) < 1e-12 && std::fabs(check.load_pf - 0.0125) < 1e-12;
  EXPECT_EQ(rechecked, 0u);
}

// ---------------------------------------------------------------------------
// Settled pairs
// ---------------------------------------------------------------------------
// A -> Y and B -> Y with the same cell_rise. Where B -> Y is settled, it
// starts from the grid that A -> Y refines to on the 10 ps bump.

namespace {

ct::ArcGroup group_of(const std::string& related_pin, const std::string& side_pin) {
  ct::ArcState state;
  state.related_pin = related_pin;
  state.output_pin = "Y";
  state.sense = ct::TimingSense::positive_unate;
  state.side = {{side_pin, true}};
  return {related_pin, "Y", ct::TimingSense::positive_unate, {state}};
}

const ct::Grid kBumpSettled{{0.01, 0.05, 0.075, 0.1, 0.125, 0.15, 0.5}, {0.001, 0.003, 0.005, 0.0125, 0.02}};

ct::RefinedLoadDelay refine_two_pairs(MadeUpMeasurer& measurer, bool settle_b, const ct::Grid& b_grid) {
  ct::LoadDelayCell cell;
  cell.cell = "made_up_and2";
  cell.grids[{"A", "Y"}] = {kSlewsNs, kLoadsPf};
  cell.grids[{"B", "Y"}] = b_grid;
  if (settle_b) cell.settled.insert({"B", "Y"});
  return ct::measure_load_delay_refined(cell, {group_of("A", "B"), group_of("B", "A")}, measurer.measurer(), {});
}

// Tags of the blocks run for one related pin, in call order
std::vector<std::string> tags_of(const MadeUpMeasurer& measurer, const std::string& related_pin) {
  std::vector<std::string> tags;
  for (const auto& call : measurer.calls)
    for (const auto& block : call)
      if (block.state.related_pin == related_pin) tags.push_back(block.tag);
  return tags;
}

bool is_midpoint_tag(const std::string& tag) { return tag.find("_check_") != std::string::npos; }

}  // namespace

TEST(RefineSettled, SettledPairRunsNoMidpointWhileTheOtherDoes) {
  MadeUpMeasurer measurer{bumped({{0.05, 0.15, 0.010}}), nullptr, {}, nullptr};
  const ct::RefinedLoadDelay result = refine_two_pairs(measurer, true, kBumpSettled);

  // B -> Y: the whole grid once, then the unseen points
  EXPECT_EQ(tags_of(measurer, "B"), (std::vector<std::string>{"", "u0_unseen"}));
  for (const auto& check : result.checks) EXPECT_EQ(check.related_pin, "A");
  expect_axis(result.grids.at({"B", "Y"}).input_transition_ns, kBumpSettled.input_transition_ns);
  expect_axis(result.grids.at({"B", "Y"}).output_load_pf, kBumpSettled.output_load_pf);
  EXPECT_EQ(result.settled, (std::vector<std::pair<std::string, std::string>>{{"B", "Y"}}));

  // A -> Y refines as it does alone
  const std::vector<std::string> a_tags = tags_of(measurer, "A");
  EXPECT_GE(std::count_if(a_tags.begin(), a_tags.end(), is_midpoint_tag), 3);
  EXPECT_EQ(failed_cells(result, 0), (std::set<std::pair<double, double>>{{0.1, 0.003}, {0.1, 0.0125}}));
  expect_axis(result.grids.at({"A", "Y"}).input_transition_ns, kBumpSettled.input_transition_ns);
  EXPECT_FALSE(result.missed);

  // B's tables were judged at one unseen draw on the settled grid and passed
  std::size_t b_unseen = 0;
  for (const auto& check : result.unseen) b_unseen += check.point.related_pin == "B";
  EXPECT_EQ(b_unseen, 6u * 4u * 4u);
  EXPECT_EQ(result.unseen_rounds, 1);
}

TEST(RefineSettled, UnsettledPairsBothRunTheirMidpoints) {
  MadeUpMeasurer measurer{bumped({{0.05, 0.15, 0.010}}), nullptr, {}, nullptr};
  const ct::RefinedLoadDelay result = refine_two_pairs(measurer, false, {kSlewsNs, kLoadsPf});
  for (const char* pin : {"A", "B"}) {
    const std::vector<std::string> tags = tags_of(measurer, pin);
    EXPECT_GE(std::count_if(tags.begin(), tags.end(), is_midpoint_tag), 3) << pin;
  }
  EXPECT_TRUE(result.settled.empty());
}

TEST(RefineSettled, UnseenMissStillSplitsASettledPair) {
  // 3 ps on B's first unseen draw only, past the 2 ps floor everywhere
  MadeUpMeasurer measurer{base_delay_ns, nullptr, {}, [](const ct::LoadDelayBlock& block, double, double) {
                            return block.tag == "u0_unseen" && block.state.related_pin == "B" ? 0.003 : 0.0;
                          }};
  const ct::RefinedLoadDelay result = refine_two_pairs(measurer, true, {kSlewsNs, kLoadsPf});
  EXPECT_FALSE(result.missed);
  EXPECT_EQ(result.unseen_rounds, 2);
  expect_axis(result.grids.at({"B", "Y"}).input_transition_ns, {0.01, 0.03, 0.05, 0.1, 0.15, 0.325, 0.5});
  expect_axis(result.grids.at({"A", "Y"}).input_transition_ns, kSlewsNs);
  ASSERT_FALSE(result.added_points.empty());
  EXPECT_EQ(result.added_points.front(), "B -> Y: input_net_transition 0.03 ns (unseen round 0)");
  // The cells of the split were never checked, so their midpoints run
  const std::vector<std::string> b_tags = tags_of(measurer, "B");
  EXPECT_EQ(b_tags.at(1), "u0_unseen");
  EXPECT_EQ(b_tags.at(2), "r1_slews");
  EXPECT_TRUE(std::any_of(b_tags.begin(), b_tags.end(), is_midpoint_tag));
}

TEST(RefineSettled, SettledPairWithoutArcFails) {
  MadeUpMeasurer measurer{base_delay_ns, nullptr, {}, nullptr};
  ct::LoadDelayCell cell;
  cell.cell = "made_up_and2";
  cell.grids[{"A", "Y"}] = {kSlewsNs, kLoadsPf};
  cell.settled.insert({"C", "Y"});
  ct::test::expect_error([&] { ct::measure_load_delay_refined(cell, {group_of("A", "B")}, measurer.measurer(), {}); },
                         "settled pair C -> Y of made_up_and2 has no arc");
}
