// ---------------------------------------------------------------------------
// constraint_refine_test.cpp - refinement and judging of constraint tables
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <set>
#include <string>
#include <vector>

#include "core/types.h"
#include "fit/bilinear.h"
#include "measure/constraint_refine.h"
#include "test_support.h"

using namespace ct;
using ct::test::expect_error;

namespace {

// A made-up setup surface: linear in the clock slew, quadratic in the data
// slew, so a centre of a data interval h wide misses the chord by 0.2 h^2 / 4
double surface_ns(double clock_slew_ns, double data_slew_ns) {
  return 0.1 + 0.05 * clock_slew_ns + 0.2 * data_slew_ns * data_slew_ns;
}

ConstraintTableRequest shipped_request(const std::string& timing_type = "setup_rising") {
  return {"D", "CLK", timing_type, true, {0.01, 0.5, 1.5}, {0.01, 0.5, 1.5}, false};
}

// Answers every point from the surface, plus `judging_offset_ns` at the
// judging pairs, and keeps what was asked
struct FakeMeasurer {
  std::function<double(double, double)> surface = surface_ns;
  std::function<double(std::size_t)> judging_offset_ns = [](std::size_t) { return 0.0; };
  std::function<double(const std::string&, double, double)> session_offset_ns = [](const std::string&, double,
                                                                                     double) { return 0.0; };
  std::vector<ConstraintPointSet> asked;

  ConstraintSetMeasurer measurer() {
    return [this](const std::vector<ConstraintPointSet>& sets) {
      std::vector<std::vector<ConstraintPointResult>> results;
      for (const ConstraintPointSet& set : sets) {
        asked.push_back(set);
        const bool judging = set.session_name.find("judging") != std::string::npos;
        std::vector<ConstraintPointResult> read;
        for (std::size_t index = 0; index < set.points.size(); ++index) {
          const ConstraintDeckPoint& point = set.points[index];
          ConstraintPointResult result;
          result.clock_slew_ns = point.clock_slew_ns;
          result.data_slew_ns = point.data_slew_ns;
          result.liberty.passing_offset_ns =
              surface(point.clock_slew_ns, point.data_slew_ns) + (judging ? judging_offset_ns(index) : 0.0) +
              session_offset_ns(set.session_name, point.clock_slew_ns, point.data_slew_ns);
          if (point.second == SecondSearch::full) {
            result.other = result.liberty;
            result.other->passing_offset_ns -= 0.003;
            result.other_how = "searched";
          }
          read.push_back(result);
        }
        results.push_back(read);
      }
      return results;
    };
  }
  std::vector<std::string> names() const {
    std::vector<std::string> names;
    for (const auto& set : asked) names.push_back(set.session_name);
    return names;
  }
};

ConstraintSettings settings_with_cap(int max_axis_points = 9) {
  ConstraintSettings settings;
  settings.max_axis_points = max_axis_points;
  return settings;
}

}  // namespace

// ---------------------------------------------------------------------------
// Split counts and axes
// ---------------------------------------------------------------------------

// ceil(sqrt(e / 4 ps)): just below and just above 4, 16 and 64 ps
TEST(ConstraintRefine, SplitPartsFromTheCentreError) {
  EXPECT_EQ(split_parts(3.99, 4.0), 1);
  EXPECT_EQ(split_parts(4.0, 4.0), 1);
  EXPECT_EQ(split_parts(4.01, 4.0), 2);
  EXPECT_EQ(split_parts(15.99, 4.0), 2);
  EXPECT_EQ(split_parts(16.0, 4.0), 2);
  EXPECT_EQ(split_parts(16.01, 4.0), 3);
  EXPECT_EQ(split_parts(64.0, 4.0), 4);
  EXPECT_EQ(split_parts(64.01, 4.0), 5);
  expect_error([] { split_parts(std::nan(""), 4.0); }, "not finite");
}

TEST(ConstraintRefine, SplitAxisDividesEachIntervalEvenly) {
  const std::vector<double> split = split_axis({0.0, 1.0, 3.0}, {{0, 2}, {1, 3}});
  ASSERT_EQ(split.size(), 6u);
  const double expected[] = {0.0, 0.5, 1.0, 1.0 + 2.0 / 3, 1.0 + 4.0 / 3, 3.0};
  for (std::size_t index = 0; index < split.size(); ++index) EXPECT_DOUBLE_EQ(split[index], expected[index]);
  EXPECT_EQ(split_axis({0.0, 1.0}, {}), (std::vector<double>{0.0, 1.0}));
  expect_error([] { split_axis({0.0, 1.0}, {{1, 2}}); }, "past the axis");
}

// One judging pair inside every interpolation cell, never on a grid point
// or a cell's centre, the same for the same seed and table
TEST(ConstraintRefine, JudgingPairsOnePerCellAndNoneOnARefinementPoint) {
  const std::vector<double> clocks = {0.01, 0.5, 1.0, 1.5}, datas = {0.01, 0.255, 0.5, 1.5};
  const auto pairs = judging_pairs(clocks, datas, 1, 0);
  ASSERT_EQ(pairs.size(), 9u);
  std::set<std::pair<std::size_t, std::size_t>> cells;
  for (const auto& [clock, data] : pairs) {
    const std::size_t row = interval_of(clocks, clock), column = interval_of(datas, data);
    cells.insert({row, column});
    EXPECT_GT(clock, clocks[row]);
    EXPECT_LT(clock, clocks[row + 1]);
    EXPECT_GT(data, datas[column]);
    EXPECT_LT(data, datas[column + 1]);
    EXPECT_NE(clock, 0.5 * (clocks[row] + clocks[row + 1]));
    EXPECT_NE(data, 0.5 * (datas[column] + datas[column + 1]));
  }
  EXPECT_EQ(cells.size(), 9u);
  EXPECT_EQ(judging_pairs(clocks, datas, 1, 0), pairs);
  EXPECT_NE(judging_pairs(clocks, datas, 1, 1), pairs);
}

// ---------------------------------------------------------------------------
// Refinement
// ---------------------------------------------------------------------------

// The data axis bends: centres miss the chord by 12.0 ps on [0.01, 0.5] and
// by 50 ps on [0.5, 1.5], so both intervals of those cells split into 2 and
// 4 parts, each interval by the largest count of its cells: the clock axis
// into 4 and 4, the data axis into 2 and 4. The new centres miss by 3.0 and
// 3.1 ps, within 4 ps, and refinement stops.
TEST(ConstraintRefine, CentreErrorsSplitTheirIntervals) {
  FakeMeasurer fake;
  const auto tables = refine_constraint_tables({shipped_request()}, fake.measurer(), settings_with_cap());
  ASSERT_EQ(tables.size(), 1u);
  const RefinedConstraintTable& table = tables.front();
  EXPECT_FALSE(table.missed) << table.miss;
  const std::vector<double> clocks = {0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1.0, 1.25, 1.5};
  ASSERT_EQ(table.clock_slews_ns.size(), clocks.size());
  for (std::size_t index = 0; index < clocks.size(); ++index)
    EXPECT_NEAR(table.clock_slews_ns[index], clocks[index], 1e-12);
  const std::vector<double> expected = {0.01, 0.255, 0.5, 0.75, 1.0, 1.25, 1.5};
  ASSERT_EQ(table.data_slews_ns.size(), expected.size());
  for (std::size_t index = 0; index < expected.size(); ++index)
    EXPECT_NEAR(table.data_slews_ns[index], expected[index], 1e-12);
  EXPECT_EQ(table.entries.size(), 63u);
  EXPECT_EQ(table.rounds, 1);
  EXPECT_EQ(table.added_points.size(), 10u);
  EXPECT_EQ(table.judging.size(), 48u);
  for (const auto& check : table.judging) EXPECT_TRUE(check.passed());
  EXPECT_EQ(fake.names(), (std::vector<std::string>{"constraint_D_setup_rising_rise_r0_entries",
                                                    "constraint_D_setup_rising_rise_r0_centres",
                                                    "constraint_D_setup_rising_rise_r1_entries",
                                                    "constraint_D_setup_rising_rise_r1_centres",
                                                    "constraint_D_setup_rising_rise_judging"}));
  // Round 1 sweeps the new entries only, and checks the new cells only
  EXPECT_EQ(fake.asked[2].points.size(), 54u);
  EXPECT_EQ(fake.asked[3].points.size(), 48u);
  const Table2D written = table.table();
  EXPECT_NEAR(written.at(8, 6), surface_ns(1.5, 1.5), 1e-12);
  EXPECT_NEAR(written.at(2, 1), surface_ns(0.255, 0.255), 1e-12);
}

// The same table against a cap of 8 points an axis: the split to 9 is
// refused and the table is a measured miss, never judged
TEST(ConstraintRefine, SplitPastTheAxisCapIsAMeasuredMiss) {
  FakeMeasurer fake;
  const auto tables = refine_constraint_tables({shipped_request()}, fake.measurer(), settings_with_cap(8));
  const RefinedConstraintTable& table = tables.front();
  EXPECT_TRUE(table.missed);
  EXPECT_NE(table.miss.find("misses by 50.00 ps, past 4.00 ps, after round 0, and its split would give 9 x 7 "
                            "points, past max_axis_points 8"),
            std::string::npos)
      << table.miss;
  EXPECT_TRUE(table.judging.empty());
  EXPECT_EQ(table.data_slews_ns.size(), 3u);
  // At 9 it splits and passes
  FakeMeasurer again;
  EXPECT_FALSE(refine_constraint_tables({shipped_request()}, again.measurer(), settings_with_cap(9)).front().missed);
}

// At the cap a centre past the trigger is a measured miss even within the
// bound, and one within the trigger is not: centres that miss by 4.5 and by
// 3.9 ps against 4 ps, at a cap of 3 points an axis
TEST(ConstraintRefine, CentrePastTheTriggerAtTheCapIsAMiss) {
  for (const double centre_error_ps : {4.5, 3.9}) {
    FakeMeasurer fake;
    // A bump at the centres alone: zero at every grid entry of the shipped grid
    fake.surface = [centre_error_ps](double clock, double data) {
      const bool centre = std::fabs(data - 0.255) < 1e-9 || std::fabs(data - 1.0) < 1e-9;
      return 0.1 + 0.05 * clock + 0.3 * data - (centre ? centre_error_ps / 1000 : 0.0);
    };
    const auto table = refine_constraint_tables({shipped_request()}, fake.measurer(), settings_with_cap(3)).front();
    EXPECT_EQ(table.missed, centre_error_ps > 4) << centre_error_ps << ": " << table.miss;
    EXPECT_EQ(table.judging.empty(), centre_error_ps > 4) << centre_error_ps;
    EXPECT_EQ(table.data_slews_ns.size(), 3u);
  }
}

// The judging pairs follow the table's timing type and data edge, not its
// place among the tables measured together
TEST(ConstraintRefine, JudgingPairsFollowTheTableNotItsPlace) {
  ConstraintTableRequest setup_fall = shipped_request();
  setup_fall.data_rises = false;
  setup_fall.settled = true;
  ConstraintTableRequest hold_rise = shipped_request("hold_rising");
  hold_rise.settled = true;
  FakeMeasurer alone, together;
  const auto first = refine_constraint_tables({setup_fall}, alone.measurer(), settings_with_cap()).front();
  const auto second = refine_constraint_tables({hold_rise, setup_fall}, together.measurer(), settings_with_cap()).back();
  ASSERT_EQ(first.judging.size(), second.judging.size());
  for (std::size_t index = 0; index < first.judging.size(); ++index) {
    EXPECT_EQ(first.judging[index].related_pin_transition_ns, second.judging[index].related_pin_transition_ns);
    EXPECT_EQ(first.judging[index].constrained_pin_transition_ns, second.judging[index].constrained_pin_transition_ns);
  }
}

// At the cap, the larger of two centre misses names the table's miss, in
// both orders (6 ps at the centre of data 0.255 ns, 7 ps at 1.0 ns, and the
// other way round)
TEST(ConstraintRefine, LargerCentreMissAtTheCapIsNamedInBothOrders) {
  for (const auto& errors_ps : {std::pair{6.0, 7.0}, std::pair{7.0, 6.0}}) {
    FakeMeasurer fake;
    fake.surface = [errors_ps](double clock, double data) {
      const double bump_ps = std::fabs(data - 0.255) < 1e-9 ? errors_ps.first
                             : std::fabs(data - 1.0) < 1e-9 ? errors_ps.second
                                                            : 0.0;
      return 0.1 + 0.05 * clock + 0.3 * data - bump_ps / 1000;
    };
    const auto table = refine_constraint_tables({shipped_request()}, fake.measurer(), settings_with_cap(3)).front();
    EXPECT_TRUE(table.missed);
    EXPECT_NE(table.miss.find("misses by 7.00 ps, past 4.00 ps"), std::string::npos) << table.miss;
  }
}

// An interval takes the largest count that its cells ask, in both orders:
// the round-0 centres of the first clock interval miss by 50 and 12 ps (4
// and 2 parts), then by 12 and 50 ps, and every other point lies on a plane
TEST(ConstraintRefine, IntervalTakesTheLargestCountOfItsCellsInBothOrders) {
  for (const auto& errors_ps : {std::pair{50.0, 12.0}, std::pair{12.0, 50.0}}) {
    FakeMeasurer fake;
    fake.surface = [](double clock, double data) { return 0.1 + 0.05 * clock + 0.3 * data; };
    fake.session_offset_ns = [errors_ps](const std::string& session, double clock, double data) {
      if (session.find("r0_centres") == std::string::npos || std::fabs(clock - 0.255) > 1e-9) return 0.0;
      if (std::fabs(data - 0.255) < 1e-9) return -errors_ps.first / 1000;
      if (std::fabs(data - 1.0) < 1e-9) return -errors_ps.second / 1000;
      return 0.0;
    };
    const auto table = refine_constraint_tables({shipped_request()}, fake.measurer(), settings_with_cap()).front();
    EXPECT_FALSE(table.missed) << table.miss;
    EXPECT_EQ(table.clock_slews_ns.size(), 6u) << errors_ps.first;  // 4 parts in [0.01, 0.5], none in [0.5, 1.5]
    EXPECT_EQ(table.data_slews_ns.size(), 7u) << errors_ps.first;   // 4 and 2 parts, or 2 and 4
  }
}

// The other criterion runs at the judging pairs of the four corner cells
// of the table, here cells 0, 2, 6 and 8 of a 4 x 4 grid
TEST(ConstraintRefine, OtherCriterionAtTheCornerCellsJudgingPairs) {
  FakeMeasurer fake;
  ConstraintTableRequest request = shipped_request();
  request.clock_slews_ns = {0.01, 0.255, 0.5, 1.5};
  request.data_slews_ns = {0.01, 0.255, 0.5, 1.5};
  request.settled = true;
  refine_constraint_tables({request}, fake.measurer(), settings_with_cap());
  const ConstraintPointSet& judging = fake.asked.back();
  ASSERT_EQ(judging.points.size(), 9u);
  std::vector<std::size_t> others;
  for (std::size_t index = 0; index < judging.points.size(); ++index)
    if (judging.points[index].second == SecondSearch::full) others.push_back(index);
  EXPECT_EQ(others, (std::vector<std::size_t>{0, 2, 6, 8}));
}

// A settled grid runs no centre round and is judged at once
TEST(ConstraintRefine, SettledGridIsJudgedWithoutCentres) {
  FakeMeasurer fake;
  ConstraintTableRequest request = shipped_request();
  request.data_slews_ns = {0.01, 0.255, 0.5, 0.75, 1.0, 1.25, 1.5};
  request.settled = true;
  const auto tables = refine_constraint_tables({request}, fake.measurer(), settings_with_cap());
  EXPECT_EQ(fake.names(), (std::vector<std::string>{"constraint_D_setup_rising_rise_r0_entries",
                                                    "constraint_D_setup_rising_rise_judging"}));
  EXPECT_TRUE(tables.front().centres.empty());
  EXPECT_FALSE(tables.front().missed);
}

// The 5 ps gate at the judging pairs: 4.99 ps passes, 5.01 ps misses
TEST(ConstraintRefine, JudgingPairJustInsideAndJustPastTheBound) {
  ConstraintTableRequest request = shipped_request();
  request.data_slews_ns = {0.01, 0.255, 0.5, 0.75, 1.0, 1.25, 1.5};
  request.settled = true;
  for (const double offset_ps : {4.99, 5.01}) {
    FakeMeasurer fake;
    // The bilinear error of the settled grid adds to the offset at each
    // pair, so the offset goes on one pair whose own error is taken out
    fake.surface = [](double clock, double data) { return 0.1 + 0.05 * clock + 0.3 * data; };
    fake.judging_offset_ns = [offset_ps](std::size_t index) { return index == 5 ? offset_ps / 1000 : 0.0; };
    const auto table = refine_constraint_tables({request}, fake.measurer(), settings_with_cap()).front();
    EXPECT_EQ(table.missed, offset_ps > 5) << offset_ps;
    if (table.missed) EXPECT_NE(table.miss.find("misses by 5.01 ps, past 5 ps"), std::string::npos) << table.miss;
  }
}

// The larger of two misses names the table's miss, in both orders
TEST(ConstraintRefine, LargerJudgingMissIsNamedInBothOrders) {
  ConstraintTableRequest request = shipped_request();
  request.settled = true;
  for (const auto& errors_ps : {std::pair{6.0, 7.0}, std::pair{7.0, 6.0}}) {
    FakeMeasurer fake;
    fake.surface = [](double clock, double data) { return 0.1 + 0.05 * clock + 0.3 * data; };
    fake.judging_offset_ns = [errors_ps](std::size_t index) {
      return index == 0 ? errors_ps.first / 1000 : index == 3 ? errors_ps.second / 1000 : 0.0;
    };
    const auto table = refine_constraint_tables({request}, fake.measurer(), settings_with_cap()).front();
    EXPECT_TRUE(table.missed);
    EXPECT_NE(table.miss.find("misses by 7.00 ps"), std::string::npos) << table.miss;
  }
}

// Entries search from a neighbour: the first entry in the full window, the
// rest from the entry above them or, in the first row, before them, an
// earlier session's result as a value. The first and last entries run the other
// criterion in full; a hold table's other entries by the agreement rule.
TEST(ConstraintRefine, EntriesStartFromTheirNeighbours) {
  FakeMeasurer fake;
  refine_constraint_tables({shipped_request("hold_rising")}, fake.measurer(), settings_with_cap());
  const ConstraintPointSet& first = fake.asked.front();
  ASSERT_EQ(first.points.size(), 9u);
  EXPECT_EQ(first.points[0].first_centre.kind, SearchCentre::Kind::full_window);
  EXPECT_EQ(first.points[1].first_centre.kind, SearchCentre::Kind::point_result);
  EXPECT_EQ(first.points[1].first_centre.point, 0);
  EXPECT_EQ(first.points[3].first_centre.kind, SearchCentre::Kind::point_result);
  EXPECT_EQ(first.points[3].first_centre.point, 0);
  EXPECT_EQ(first.points[4].first_centre.point, 1);
  EXPECT_EQ(first.points[2].first_centre.point, 1);
  EXPECT_EQ(first.points[0].second, SecondSearch::full);
  EXPECT_EQ(first.points[0].second_centre.kind, SearchCentre::Kind::first_result);
  EXPECT_EQ(first.points[8].second, SecondSearch::full);
  for (std::size_t index = 1; index < 8; ++index) EXPECT_EQ(first.points[index].second, SecondSearch::agreement);

  // Round 1: a new entry of the first row beside a measured one starts from
  // its value, and one below a new entry from that entry
  const ConstraintPointSet& added = fake.asked[2];
  EXPECT_EQ(added.points[0].first_centre.kind, SearchCentre::Kind::value);
  EXPECT_NEAR(added.points[0].first_centre.value_ns, surface_ns(0.01, 0.01), 1e-12);
  EXPECT_EQ(added.points[3].first_centre.kind, SearchCentre::Kind::point_result);

  // Centres start from the table's value there
  const ConstraintPointSet& centres = fake.asked[1];
  EXPECT_EQ(centres.points[0].first_centre.kind, SearchCentre::Kind::value);
  EXPECT_EQ(centres.points[0].second, SecondSearch::none);

  // A setup table runs the other criterion only at its first and last entries
  FakeMeasurer setup;
  refine_constraint_tables({shipped_request()}, setup.measurer(), settings_with_cap());
  for (std::size_t index = 1; index < 8; ++index) EXPECT_EQ(setup.asked.front().points[index].second, SecondSearch::none);

  // The judging pairs of the four corner cells run it too
  const ConstraintPointSet& judging = fake.asked.back();
  int others = 0;
  for (const auto& point : judging.points) others += point.second == SecondSearch::full;
  EXPECT_EQ(others, 4);
}

// A constraint table looked up off its grid in both axes and in the last
// interval, on a table whose four corners all differ
TEST(ConstraintRefine, BilinearLookupOfAConstraintTable) {
  Table2D table;
  table.index_1 = {0.01, 0.5, 1.5};  // related_pin_transition
  table.index_2 = {0.01, 0.5, 1.5};  // constrained_pin_transition
  table.values = {0.107, 0.321, 0.628, 0.120, 0.340, 0.655, 0.150, 0.362, 0.700};
  // Last interval of both axes, at (1.0, 1.25): a quarter of the way across
  // index_2 from 0.5, half-way across index_1 from 0.5
  const double low = 0.340 + 0.75 * (0.655 - 0.340), high = 0.362 + 0.75 * (0.700 - 0.362);
  EXPECT_NEAR(bilinear_ns(table, 1.0, 1.25), 0.5 * (low + high), 1e-12);
  // Swapped axes give another value, since the corners differ
  EXPECT_GT(std::fabs(bilinear_ns(table, 1.25, 1.0) - bilinear_ns(table, 1.0, 1.25)), 1e-3);
}
