// ---------------------------------------------------------------------------
// refine_test.cpp - midpoint bound, axis split, slowest direct values
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "measure/refine.h"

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
