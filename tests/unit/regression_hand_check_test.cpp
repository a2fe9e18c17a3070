// ---------------------------------------------------------------------------
// regression_hand_check_test.cpp - load-delay slope against ngspice
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iostream>
#include <vector>

#include "core/types.h"
#include "fit/regression.h"
#include "measure/load_delay.h"
#include "test_support.h"

namespace fs = std::filesystem;
using namespace ct;

// Near-instant switch through R1 = 80 kohm: each pF of load adds
// R ln 2 = 55.45 ns to the 50% delay on both edges. At 0.01 pF the rule's
// 1.43 ns half period is 1.8 time constants, so that point settles after
// two doublings (5.7 ns), within the three allowed.
TEST(RegressionHandCheck, RcInverterSlopeIsRLn2) {
  const double slew_ns = 0.01;
  const std::vector<double> loads_pf{0.002, 0.005, 0.01};
  const double expected_kohm = 80.0 * std::log(2.0);

  // One session: one block at one slew
  const fs::path folder = ct::test::scratch("rc_inverter_slope");
  const ArcState state{"A", "Y", TimingSense::negative_unate, {}};
  Cache cache((folder / "cache").string(), "ngspice", false, folder.string());
  const std::vector<LoadDelayPoints> points =
      measure_load_delay_blocks(ct::test::rc_inverter("ct_rc_inv_0p8ns", folder, 3), {{state, {slew_ns}, loads_pf, ""}}, cache, {"ngspice", 1});
  ASSERT_EQ(points.size(), 1u);

  for (const char* table : {"cell_rise", "cell_fall"}) {
    SCOPED_TRACE(table);
    std::vector<double> delays_ns;
    for (double load : loads_pf) delays_ns.push_back(points[0].values_ns.at({slew_ns, load}).at(table));

    // Fitted slope
    const LoadDelayLine line = fit_load_delay_line(loads_pf, delays_ns);
    std::cout << table << ": slope " << line.slope_kohm << " kohm, intercept " << line.intercept_ns
              << " ns, R^2 " << line.r_squared << "\n";
    EXPECT_NEAR(line.slope_kohm, expected_kohm, 0.02 * expected_kohm);
    EXPECT_GT(line.r_squared, 0.999);

    // The 50% crossing follows the input's within a few ps. A delay taken
    // from the wrong input edge carries a whole half period instead.
    EXPECT_NEAR(line.intercept_ns, 0.0, 0.005);

    // Slope of the two end points
    const double direct_kohm = (delays_ns.back() - delays_ns.front()) / (loads_pf.back() - loads_pf.front());
    std::cout << table << ": end-point slope " << direct_kohm << " kohm\n";
    EXPECT_NEAR(direct_kohm, line.slope_kohm, 0.02 * line.slope_kohm);
  }
}
