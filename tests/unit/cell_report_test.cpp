// ---------------------------------------------------------------------------
// cell_report_test.cpp - largest midpoint error in the report
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "report/cell_report.h"
#include "test_support.h"

namespace {

ct::MidpointCheck midpoint(double slew_ns, double table_ns, double direct_ns) {
  ct::MidpointCheck check;
  check.related_pin = "B1";
  check.output_pin = "Y";
  check.when = "!A1&A2";
  check.table = "cell_fall";
  check.slew_ns = slew_ns;
  check.load_pf = 0.01;
  check.table_ns = table_ns;
  check.direct_ns = direct_ns;
  check.allowed_ns = 0.004;
  return check;
}

// Written grid of B1 -> Y: index_1 0.1, 0.3, 0.5 (cell midpoints 0.2, 0.4), index_2 0.005, 0.015 (0.01)
ct::PinModel output_with_grid(const std::vector<double>& index_1) {
  ct::TimingGroup timing;
  timing.related_pin = "B1";
  timing.tables["cell_fall"] = {index_1, {0.005, 0.015}, std::vector<double>(index_1.size() * 2, 0.1)};
  ct::PinModel pin;
  pin.name = "Y";
  pin.direction = "output";
  pin.timing.push_back(timing);
  return pin;
}

ct::CellRecord record_with_grid(const std::vector<double>& index_1) {
  ct::CellRecord record;
  record.model.pins.push_back(output_with_grid(index_1));
  record.cell = "sky130_fd_sc_hd__a21oi_2";
  record.kind = "rc";
  record.corner = {"tt_025C_1v80", "tt", 1.8, 25.0, "tt_025C_1v80", "tt_025C_1v80"};
  return record;
}

std::string report_text(const ct::CellRecord& record, const std::string& name) {
  const std::string path = (ct::test::scratch("cell_report") / name).string();
  ct::write_cell_report(path, record, false);
  return ct::test::read_text(path);
}

std::string report_of(const std::vector<ct::MidpointCheck>& midpoints,
                      const std::vector<double>& index_1 = {0.1, 0.3, 0.5}) {
  ct::CellRecord record = record_with_grid(index_1);
  record.midpoints = midpoints;
  return report_text(record, "report.rpt");
}

}  // namespace

TEST(CellReport, LargestErrorInBothOrders) {
  // 3 ps and 1 ps errors at two passing cells: the 3 ps one is named either way
  const ct::MidpointCheck small = midpoint(0.2, 0.101, 0.100);
  const ct::MidpointCheck large = midpoint(0.4, 0.203, 0.200);
  for (const auto& midpoints : {std::vector{small, large}, std::vector{large, small}}) {
    const std::string text = report_of(midpoints);
    EXPECT_NE(text.find("table 203.00 ps, ngspice 200.00 ps"), std::string::npos) << text;
  }
}

TEST(CellReport, CellSplitLaterIsNotTheWrittenTable) {
  // A 6 ps miss at the cell 0.3..0.5, which a refinement split at 0.4, is no error of the written tables
  const ct::MidpointCheck missed = midpoint(0.4, 0.206, 0.200);
  const ct::MidpointCheck passed = midpoint(0.2, 0.101, 0.100);
  const std::string text = report_of({missed, passed}, {0.1, 0.3, 0.4, 0.5});
  EXPECT_NE(text.find("table 101.00 ps, ngspice 100.00 ps"), std::string::npos) << text;
  EXPECT_NE(text.find("1 past the refinement threshold"), std::string::npos) << text;
}

TEST(CellReport, MissedTablePrintsWorstError) {
  // 6 ps off at the last round's cell, against a bound of 2 ps
  ct::CellRecord record = record_with_grid({0.1, 0.3, 0.5});
  record.missed = true;
  record.miss_check = "midpoint";
  record.worst_miss = midpoint(0.4, 0.026, 0.020);
  record.worst_miss.allowed_ns = 0.0016;
  record.worst_miss.round = 3;
  record.worst_miss_bound_ns = 0.002;
  record.midpoints = {record.worst_miss};
  const std::string text = report_text(record, "missed.rpt");
  EXPECT_NE(text.find("  missed (midpoint check) after round 3: B1 -> Y cell_fall when \"!A1&A2\" at slew 0.4 ns, load 0.01 pF: "
                      "table 26.00 ps, ngspice 20.00 ps, error 6.00 ps, 3.00 of the bound of 2.00 ps\n"),
            std::string::npos)
      << text;
}

TEST(CellReport, PassedTablePrintsNoMiss) {
  const std::string text = report_of({midpoint(0.2, 0.101, 0.100)});
  EXPECT_EQ(text.find("missed ("), std::string::npos) << text;
}

// Unseen points and the regression
namespace {

ct::UnseenCheck unseen(double slew_ns, double table_ns, double direct_ns, double regression_ns, int round) {
  ct::UnseenCheck check;
  check.point = midpoint(slew_ns, table_ns, direct_ns);
  check.point.allowed_ns = 0.005;
  check.point.round = round;
  check.has_regression = true;
  check.regression_ns = regression_ns;
  return check;
}

std::string report_with_unseen(const std::vector<ct::UnseenCheck>& checks) {
  ct::CellRecord record = record_with_grid({0.1, 0.3, 0.5});
  record.unseen = checks;
  return report_text(record, "unseen.rpt");
}

}  // namespace

TEST(CellReport, UnseenWorstOfEachTableInBothOrders) {
  // 1 ps and 4 ps off at two points of one table; the regression's worst is the other point
  const ct::UnseenCheck small = unseen(0.2, 0.101, 0.100, 0.108, 0);
  const ct::UnseenCheck large = unseen(0.4, 0.204, 0.200, 0.201, 0);
  for (const auto& checks : {std::vector{small, large}, std::vector{large, small}}) {
    const std::string text = report_with_unseen(checks);
    EXPECT_NE(text.find("  unseen round 0: 2 entries, 0 past the bound\n"), std::string::npos) << text;
    EXPECT_NE(text.find("B1 -> Y cell_fall when \"!A1&A2\": 0.80 at slew 0.4 ns, load 0.01 pF (table 204.00 ps, "
                        "ngspice 200.00 ps); regression 1.60 at slew 0.2 ns, load 0.01 pF (108.00 ps against 100.00 ps)"),
              std::string::npos)
        << text;
  }
}

TEST(CellReport, UnseenEarlierRoundIsNotTheWrittenTable) {
  // Round 0 missed by 10 ps, and the pair was drawn again in round 1
  const std::string text =
      report_with_unseen({unseen(0.2, 0.110, 0.100, 0.100, 0), unseen(0.25, 0.1005, 0.100, 0.100, 1)});
  EXPECT_NE(text.find("  unseen round 0: 1 entries, 1 past the bound\n"), std::string::npos) << text;
  EXPECT_NE(text.find("0.10 at slew 0.25 ns"), std::string::npos) << text;
  EXPECT_EQ(text.find("at slew 0.2 ns"), std::string::npos) << text;
}

TEST(CellReport, RegressionOfEveryDelayRow) {
  // Rows of 0.1 ns and 0.1 + 2.0 kohm * load: d0 100 ps, R 0 and d0 100 ps, R 2
  ct::CellRecord record = record_with_grid({0.1, 0.3});
  record.model.pins[0].timing[0].tables["cell_fall"].values = {0.1, 0.1, 0.11, 0.13};
  const std::string text = report_text(record, "regression.rpt");
  EXPECT_NE(text.find("   0.1000000     100.00     0.0000  1.000000  0.00 0.00\n"), std::string::npos) << text;
  EXPECT_NE(text.find("   0.3000000     100.00     2.0000  1.000000 "), std::string::npos) << text;
  EXPECT_NE(text.find("Unseen points: the written tables at points no refinement used, against the whole bound\n"
                      "  none run\n"),
            std::string::npos)
      << text;
}

TEST(CellReport, InputCapacitanceOfEveryPin) {
  ct::CellRecord record = record_with_grid({0.1, 0.3, 0.5});
  ct::PinCapacitanceRecord pin;
  pin.pin = "A1";
  pin.when = "A2&!B1";
  pin.rise = {0.0023104, 0.0025, 2.305, 2.315, 12};
  pin.fall = {0.0022, 0.0024, 2.195, 2.205, 12};
  record.input_capacitance = {pin};
  const std::string text = report_text(record, "input_cap.rpt");
  EXPECT_NE(text.find("  A1     \"A2&!B1\"                   2.3104           2.2000      2.2552       2.5000       "
                      "2.4000     24\n"),
            std::string::npos)
      << text;
  EXPECT_NE(report_of({}).find("Input capacitance: equivalent-capacitor search (fF), and charge over swing / vdd "
                               "beside it\n"
                               "  pin    when"),
            std::string::npos);
}
