// ---------------------------------------------------------------------------
// regression_test.cpp - load-delay lines and their lookup
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "fit/regression.h"

using ct::Error;

namespace {

// 3 x 3 on loads 0.01, 0.02, 0.03 pF, no row on a straight line. With equal
// load steps h the fit is slope (d2 - d0) / 2h, intercept mean(d) - slope 0.02:
//   row  slew_ns  delays_ns           slope_kohm  intercept_ns
//   0    0.01     0.10  0.17  0.21    5.5         0.05
//   1    0.1      0.20  0.29  0.35    7.5         0.13
//   2    1.0      0.60  0.75  0.87    13.5        0.47
ct::Table2D table_3x3() {
  return {{0.01, 0.1, 1.0}, {0.01, 0.02, 0.03}, {0.10, 0.17, 0.21, 0.20, 0.29, 0.35, 0.60, 0.75, 0.87}};
}

}  // namespace

// Single line

TEST(RegressionLine, HandFit) {
  // Loads 0.01 .. 0.04 pF, mean 0.025; delays 0.10 0.16 0.20 0.28 ns, mean 0.185
  //   Sxx = 2 (0.015^2 + 0.005^2) = 0.0005
  //   Sxy = 0.015 0.085 + 0.005 0.025 + 0.005 0.015 + 0.015 0.095 = 0.0029
  //   slope 0.0029 / 0.0005 = 5.8 kohm, intercept 0.185 - 5.8 0.025 = 0.04 ns
  //   fitted 0.098 0.156 0.214 0.272, residuals 0.002 0.004 -0.014 0.008
  //   SS_res 280e-6, SS_tot 0.0171, R^2 = 1 - 0.00028 / 0.0171 = 841 / 855
  const ct::LoadDelayLine line = ct::fit_load_delay_line({0.01, 0.02, 0.03, 0.04}, {0.10, 0.16, 0.20, 0.28});
  EXPECT_NEAR(line.intercept_ns, 0.04, 1e-12);
  EXPECT_NEAR(line.slope_kohm, 5.8, 1e-10);
  EXPECT_NEAR(line.r_squared, 841.0 / 855.0, 1e-12);
  ASSERT_EQ(line.residuals_ns.size(), 4u);
  EXPECT_NEAR(line.residuals_ns[0], 0.002, 1e-12);
  EXPECT_NEAR(line.residuals_ns[1], 0.004, 1e-12);
  EXPECT_NEAR(line.residuals_ns[2], -0.014, 1e-12);
  EXPECT_NEAR(line.residuals_ns[3], 0.008, 1e-12);
}

TEST(RegressionLine, PointsOnALineFitExactly) {
  const std::vector<double> loads_pf{0.0005, 0.0031763, 0.0127, 0.05};
  std::vector<double> delays_ns;
  for (double load : loads_pf) delays_ns.push_back(0.03 + 4.2 * load);
  const ct::LoadDelayLine line = ct::fit_load_delay_line(loads_pf, delays_ns);
  EXPECT_NEAR(line.intercept_ns, 0.03, 1e-13);
  EXPECT_NEAR(line.slope_kohm, 4.2, 1e-11);
  EXPECT_NEAR(line.r_squared, 1.0, 1e-13);
  for (double residual : line.residuals_ns) EXPECT_NEAR(residual, 0.0, 1e-14);
}

TEST(RegressionLine, EqualDelaysGiveFlatLine) {
  const ct::LoadDelayLine line = ct::fit_load_delay_line({0.0005, 0.0031763, 0.05}, {0.12, 0.12, 0.12});
  EXPECT_EQ(line.intercept_ns, 0.12);
  EXPECT_EQ(line.slope_kohm, 0.0);
  EXPECT_EQ(line.r_squared, 1.0);
  EXPECT_EQ(line.residuals_ns, (std::vector<double>{0, 0, 0}));
}

TEST(RegressionLine, BadInputsFail) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double inf = std::numeric_limits<double>::infinity();

  // Point count
  EXPECT_THROW(ct::fit_load_delay_line({}, {}), Error);
  EXPECT_THROW(ct::fit_load_delay_line({0.01}, {0.1}), Error);
  EXPECT_NO_THROW(ct::fit_load_delay_line({0.01, 0.02}, {0.1, 0.2}));

  // Sizes
  EXPECT_THROW(ct::fit_load_delay_line({0.01, 0.02, 0.03}, {0.1, 0.2}), Error);
  EXPECT_THROW(ct::fit_load_delay_line({0.01, 0.02}, {0.1, 0.2, 0.3}), Error);

  // Values that are not finite
  EXPECT_THROW(ct::fit_load_delay_line({0.01, nan, 0.03}, {0.1, 0.2, 0.3}), Error);
  EXPECT_THROW(ct::fit_load_delay_line({0.01, 0.02, 0.03}, {0.1, 0.2, inf}), Error);
  EXPECT_THROW(ct::fit_load_delay_line({-inf, 0.02, 0.03}, {0.1, 0.2, 0.3}), Error);

  // Loads all equal; one load apart is enough
  EXPECT_THROW(ct::fit_load_delay_line({0.02, 0.02, 0.02}, {0.1, 0.2, 0.3}), Error);
  const ct::LoadDelayLine line = ct::fit_load_delay_line({0.02, 0.02, 0.03}, {0.1, 0.2, 0.3});
  EXPECT_NEAR(line.slope_kohm, 15.0, 1e-9);
}

// Table rows

TEST(RegressionTable, RowsFitOverIndex2) {
  const std::vector<ct::LoadDelayLine> rows = ct::fit_table_rows(table_3x3());
  ASSERT_EQ(rows.size(), 3u);
  EXPECT_NEAR(rows[0].slope_kohm, 5.5, 1e-10);
  EXPECT_NEAR(rows[0].intercept_ns, 0.05, 1e-12);
  EXPECT_NEAR(rows[1].slope_kohm, 7.5, 1e-10);
  EXPECT_NEAR(rows[1].intercept_ns, 0.13, 1e-12);
  EXPECT_NEAR(rows[2].slope_kohm, 13.5, 1e-10);
  EXPECT_NEAR(rows[2].intercept_ns, 0.47, 1e-12);
}

TEST(RegressionTable, ShortTableFails) {
  ct::Table2D table = table_3x3();
  table.values.pop_back();
  EXPECT_THROW(ct::fit_table_rows(table), Error);
  table.values.push_back(0.87);
  EXPECT_NO_THROW(ct::fit_table_rows(table));

  // Load count
  const ct::Table2D one_load{{0.01, 0.1}, {0.01}, {0.1, 0.2}};
  EXPECT_THROW(ct::fit_table_rows(one_load), Error);
  const ct::Table2D two_loads{{0.01, 0.1}, {0.01, 0.02}, {0.1, 0.15, 0.2, 0.3}};
  EXPECT_EQ(ct::fit_table_rows(two_loads).size(), 2u);
}

// Lookup

TEST(RegressionLookup, OffGridInBothAxes) {
  // x = (0.04 - 0.01) / 0.09 = 1/3 between rows 0 and 1:
  //   intercept 0.05 + 0.08 / 3 = 0.23 / 3, slope 5.5 + 2 / 3 = 18.5 / 3
  //   at 0.025 pF: (0.23 + 18.5 0.025) / 3 = 0.6925 / 3
  const ct::Table2D table = table_3x3();
  EXPECT_NEAR(ct::regression_delay_ns(table, ct::fit_table_rows(table), 0.04, 0.025), 0.6925 / 3, 1e-12);
}

TEST(RegressionLookup, LastIntervalOfIndex1) {
  // x = (0.7 - 0.1) / 0.9 = 2/3 between rows 1 and 2:
  //   intercept 0.13 + 0.34 2/3 = 1.07 / 3, slope 7.5 + 6 2/3 = 11.5
  //   at 0.015 pF, below the first load: 1.07 / 3 + 0.1725 = 1.5875 / 3
  const ct::Table2D table = table_3x3();
  EXPECT_NEAR(ct::regression_delay_ns(table, ct::fit_table_rows(table), 0.7, 0.015), 1.5875 / 3, 1e-12);
}

TEST(RegressionLookup, BeyondTheEndsExtendTheEndIntervals) {
  const ct::Table2D table = table_3x3();
  const std::vector<ct::LoadDelayLine> rows = ct::fit_table_rows(table);

  // x = (1.9 - 0.1) / 0.9 = 2: intercept 0.13 + 2 0.34 = 0.81, slope 7.5 + 2 6 = 19.5
  EXPECT_NEAR(ct::regression_delay_ns(table, rows, 1.9, 0.04), 0.81 + 19.5 * 0.04, 1e-11);

  // x = (0.0 - 0.01) / 0.09 = -1/9: intercept 0.05 - 0.08 / 9, slope 5.5 - 2 / 9
  EXPECT_NEAR(ct::regression_delay_ns(table, rows, 0.0, 0.02), 0.05 - 0.08 / 9 + (5.5 - 2.0 / 9) * 0.02, 1e-12);
}

TEST(RegressionLookup, RowsNotMatchingIndex1Fail) {
  const ct::Table2D table = table_3x3();
  std::vector<ct::LoadDelayLine> rows = ct::fit_table_rows(table);
  rows.pop_back();
  EXPECT_THROW(ct::regression_delay_ns(table, rows, 0.04, 0.025), Error);

  // Slew count
  const ct::Table2D one_slew{{0.01}, {0.01, 0.02}, {0.1, 0.2}};
  EXPECT_THROW(ct::regression_delay_ns(one_slew, ct::fit_table_rows(one_slew), 0.01, 0.015), Error);
  const ct::Table2D two_slews{{0.01, 0.1}, {0.01, 0.02}, {0.1, 0.2, 0.3, 0.5}};
  // x = 1/2: intercept (0 + 0.1) / 2, slope (10 + 20) / 2
  EXPECT_NEAR(ct::regression_delay_ns(two_slews, ct::fit_table_rows(two_slews), 0.055, 0.015),
              0.05 + 15 * 0.015, 1e-12);
}
