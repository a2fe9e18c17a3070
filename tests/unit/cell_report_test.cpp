// ---------------------------------------------------------------------------
// cell_report_test.cpp - cell report sections from made-up records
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

// Setup and hold
namespace {

ct::ConstraintPointRecord constraint_point(const std::string& timing_type, const std::string& constraint,
                                           double kit_pct) {
  ct::ConstraintPointRecord point;
  point.pin = "D";
  point.related_pin = "CLK";
  point.timing_type = timing_type;
  point.constraint = constraint;
  point.related_pin_transition_ns = 0.01;
  point.constrained_pin_transition_ns = 0.5;
  point.q_load_pf = 0.0017;
  point.pushout_pct = 10;
  point.reference_offset_ns = 2.91667;
  point.reference_moves = 0;
  point.reference_clk_q_ns = 0.3;
  point.pushout_limit_ns = 0.33;
  point.pushout = ct::CriterionBoundRecord{"searched", 0.07425, 0.3296, -1.5, 2.5, 12};
  point.pass_fail = ct::CriterionBoundRecord{"searched", 0.0513, 0.441, -1.5, 2.5, 12};
  point.resolution_ns = 0.0005;
  point.liberty_criterion = "pushout";
  point.kit_ns = 0.0605937;
  point.kit_violation_delay_degrade_pct = kit_pct;
  return point;
}

std::string report_with_points(const std::vector<ct::ConstraintPointRecord>& points) {
  ct::CellRecord record = record_with_grid({0.1, 0.3, 0.5});
  record.constraint_points = points;
  return report_text(record, "constraint.rpt");
}

}  // namespace

TEST(CellReport, ConstraintPointRows) {
  ct::ConstraintPointRecord hold = constraint_point("hold_rising", "fall_constraint", 10);
  hold.pushout->bound_ns = -0.0281;
  hold.pass_fail->bound_ns = -0.0402;
  hold.pass_fail->clk_q_ns = 0.4123;
  hold.pushout->how = "continued";
  hold.liberty_criterion = "pass_fail";
  hold.kit_ns.reset();
  const std::string text = report_with_points({constraint_point("setup_rising", "rise_constraint", 10), hold});
  EXPECT_NE(text.find("  none measured\n\nSetup and hold at one point (ps, transitions ns): bisection by pushout and "
                      "by pass-fail, and the kit's table value at the same point beside them\n"
                      "  The bound the Liberty takes is marked *. The other criterion is searched in full, continued "
                      "from that bound (hold agreement), agreed within its last step, or not run.\n"
                      "  pin    timing_type  constraint      related_pin_transition constrained_pin_transition   "
                      "pushout  pass_fail  difference      other       kit reference_clk_q     limit pushout_clk_q "
                      "pass_fail_clk_q\n"),
            std::string::npos)
      << text;
  // Pushout 74.25 ps taken, pass-fail 51.30 ps searched in full, kit 60.59 ps
  EXPECT_NE(text.find("  D      setup_rising rise_constraint              0.0100000                  0.5000000     "
                      "74.25*     51.30       22.95   searched     60.59          300.00    330.00        329.60          "
                      "441.00\n"),
            std::string::npos)
      << text;
  // Pass-fail taken, pushout continued from it, no kit value
  EXPECT_NE(text.find("  D      hold_rising  fall_constraint              0.0100000                  0.5000000    "
                      "-28.10     -40.20*      12.10  continued         -          300.00    330.00        329.60          "
                      "412.30\n"),
            std::string::npos)
      << text;
}

// The last window of each search and the reference offset, one row a
// point: the hold point's pushout window ends high and its pass-fail window
// low, and its reference moved out twice beyond the higher end
TEST(CellReport, ConstraintWindowsAndReferenceOffsets) {
  ct::ConstraintPointRecord hold = constraint_point("hold_rising", "fall_constraint", 10);
  hold.pushout->window_high_ns = 6.5;
  hold.pass_fail->window_low_ns = -5.5;
  hold.reference_offset_ns = 8.58333;
  hold.reference_moves = 2;
  hold.pushout->steps = 13;
  hold.pass_fail->steps = 13;
  const std::string text = report_with_points({constraint_point("setup_rising", "rise_constraint", 10), hold});
  EXPECT_NE(text.find("\nWindows and reference offsets of the same searches (ns): each last window, and the "
                      "reference offset with the data ramps it moved out\n"
                      "  pin    timing_type  constraint      related_pin_transition constrained_pin_transition  "
                      "reference  moves       pushout window  steps     pass_fail window  steps\n"
                      "  D      setup_rising rise_constraint              0.0100000                  0.5000000     "
                      "2.9167      0    [-1.5000, 2.5000]     12    [-1.5000, 2.5000]     12\n"
                      "  D      hold_rising  fall_constraint              0.0100000                  0.5000000     "
                      "8.5833      2    [-1.5000, 6.5000]     13    [-5.5000, 2.5000]     13\n"),
            std::string::npos)
      << text;
}

TEST(CellReport, NoConstraintSectionWithoutPoints) {
  const std::string text = report_with_points({});
  EXPECT_EQ(text.find("Setup and hold"), std::string::npos) << text;
  EXPECT_EQ(text.find("violation_delay_degrade_pct"), std::string::npos) << text;
}

TEST(CellReport, SamePercentageAsTheKit) {
  const std::string text = report_with_points(
      {constraint_point("setup_rising", "rise_constraint", 10), constraint_point("hold_rising", "rise_constraint", 10)});
  EXPECT_NE(text.find("  The pushout criterion is 10% over the reference CLK to Q, and for 2 rows the kit's constraint "
                      "groups state violation_delay_degrade_pct 10, the same.\n"),
            std::string::npos)
      << text;
  EXPECT_EQ(text.find("differs"), std::string::npos) << text;
}

TEST(CellReport, PercentageDiffersFromTheKitInBothOrders) {
  // The specification above the kit, then below it
  const std::string above = report_with_points({constraint_point("setup_rising", "rise_constraint", 7.5)});
  EXPECT_NE(above.find("  The pushout criterion is 10% over the reference CLK to Q, and for 1 row the kit's constraint "
                       "groups state violation_delay_degrade_pct 7.5, which differs by 2.5 percentage points, so the "
                       "kit's values follow another criterion.\n"),
            std::string::npos)
      << above;
  ct::ConstraintPointRecord point = constraint_point("setup_rising", "rise_constraint", 10);
  point.pushout_pct = 5;
  point.pushout_limit_ns = 0.315;
  const std::string below = report_with_points({point});
  EXPECT_NE(below.find("  The pushout criterion is 5% over the reference CLK to Q, and for 1 row the kit's constraint "
                       "groups state violation_delay_degrade_pct 10, which differs by 5 percentage points, so the "
                       "kit's values follow another criterion.\n"),
            std::string::npos)
      << below;
  EXPECT_EQ(below.find("the same."), std::string::npos) << below;
}

TEST(CellReport, KitStatesNoPercentage) {
  ct::ConstraintPointRecord absent = constraint_point("hold_rising", "fall_constraint", 10);
  absent.kit_violation_delay_degrade_pct.reset();
  const std::string text = report_with_points({constraint_point("setup_rising", "rise_constraint", 10), absent});
  EXPECT_NE(text.find("  The pushout criterion is 10% over the reference CLK to Q, and for 1 row the kit's constraint "
                      "groups state no violation_delay_degrade_pct.\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("and for 1 row the kit's constraint groups state violation_delay_degrade_pct 10, the same.\n"),
            std::string::npos)
      << text;
}

// Constraint tables
namespace {

ct::ConstraintCheckRecord constraint_check(double clock_slew_ns, double data_slew_ns, double table_ns,
                                           double direct_ns, double allowed_ns) {
  ct::ConstraintCheckRecord check;
  check.related_pin_transition_ns = clock_slew_ns;
  check.constrained_pin_transition_ns = data_slew_ns;
  check.table_ns = table_ns;
  check.direct_ns = direct_ns;
  check.allowed_ns = allowed_ns;
  return check;
}

// A 2 x 2 setup table by pushout. The entry (0.01, 0.5) ran no pass-fail search.
ct::ConstraintTableRecord setup_table() {
  ct::ConstraintTableRecord table;
  table.pin = "D";
  table.related_pin = "CLK";
  table.timing_type = "setup_rising";
  table.constraint = "rise_constraint";
  table.liberty_criterion = "pushout";
  table.table = {{0.01, 0.5}, {0.01, 0.5}, {0.07425, 0.1816, 0.0391, 0.1406}};
  for (std::size_t index = 0; index < 4; ++index) {
    ct::ConstraintPointRecord entry = constraint_point("setup_rising", "rise_constraint", 10);
    entry.related_pin_transition_ns = table.table.index_1[index / 2];
    entry.constrained_pin_transition_ns = table.table.index_2[index % 2];
    entry.pushout->bound_ns = table.table.values[index];
    table.entries.push_back(entry);
  }
  table.entries[1].pass_fail.reset();
  table.entries[1].kit_ns.reset();
  table.centres = {constraint_check(0.255, 0.255, 0.1089, 0.1103, 0.004)};
  table.judging = {constraint_check(0.3127, 0.1846, 0.0895, 0.0869, 0.005)};
  table.judging[0].other_ns = 0.0645;
  return table;
}

std::string report_with_table(const ct::ConstraintTableRecord& table, const std::string& name) {
  ct::CellRecord record = record_with_grid({0.1, 0.3, 0.5});
  record.constraint_tables = {table};
  return report_text(record, name);
}

}  // namespace

TEST(CellReport, ConstraintTableValuesChecksAndEntries) {
  const std::string text = report_with_table(setup_table(), "table.rpt");
  EXPECT_NE(text.find("\nConstraint table D setup_rising rise_constraint of related_pin CLK (ps; index_1 "
                      "related_pin_transition, index_2 constrained_pin_transition, ns), by pushout\n"
                      "  index_2:          0.0100    0.5000\n"
                      "        0.0100:      74.25    181.60\n"
                      "        0.5000:      39.10    140.60\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("  Interpolation cell centres against direct searches (refinement; a centre past allowed splits "
                      "its cell):\n"
                      "    related_pin_transition constrained_pin_transition      table     direct     error   allowed "
                      " round      other\n"
                      "                 0.2550000                  0.2550000     108.90     110.30     -1.40      4.00 "
                      "     0          -\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("                 0.3127000                  0.1846000      89.50      86.90      2.60      5.00 "
                      "     0      64.50\n"
                      "  worst judging error 2.60 ps at 1 pairs; within the bound\n"),
            std::string::npos)
      << text;
  EXPECT_EQ(text.find("MISSED"), std::string::npos) << text;

  // The entry without pass-fail: a dash for its bound, difference, CLK to Q, window and steps
  EXPECT_NE(text.find("Setup and hold at every table entry (ps, transitions ns): both criteria where run, and the "
                      "kit's value where its grid holds the entry\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("  D      setup_rising rise_constraint              0.0100000                  0.5000000    "
                      "181.60*         -           -    not run         -          300.00    330.00        329.60       "
                      "        -\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("  D      setup_rising rise_constraint              0.0100000                  0.5000000     "
                      "2.9167      0    [-1.5000, 2.5000]     12                    -      -\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("  D      setup_rising rise_constraint              0.5000000                  0.5000000    "
                      "140.60*     51.30       89.30   searched     60.59"),
            std::string::npos)
      << text;
}

TEST(CellReport, MissedConstraintTableSaysWhatMissed) {
  ct::ConstraintTableRecord table = setup_table();
  table.judging.push_back(constraint_check(0.1846, 0.3127, 0.1452, 0.139, 0.005));
  table.missed = true;
  table.miss = "D setup_rising rise_constraint: the judging pair (0.1846, 0.3127) ns misses by 6.20 ps, past 5 ps "
               "(table 145.20 ps, direct search 139.00 ps)";
  const std::string text = report_with_table(table, "table_missed.rpt");
  EXPECT_NE(text.find("                 0.1846000                  0.3127000     145.20     139.00      6.20      5.00 "
                      "     0          -  past\n"
                      "  worst judging error 6.20 ps at 2 pairs; MISSED: D setup_rising rise_constraint: the judging "
                      "pair (0.1846, 0.3127) ns misses by 6.20 ps, past 5 ps (table 145.20 ps, direct search 139.00 "
                      "ps)\n"),
            std::string::npos)
      << text;
  EXPECT_EQ(text.find("within the bound"), std::string::npos) << text;
}

TEST(CellReport, NoConstraintTableSectionWithoutTables) {
  const std::string text = report_with_points({constraint_point("setup_rising", "rise_constraint", 10)});
  EXPECT_EQ(text.find("Constraint table"), std::string::npos) << text;
  EXPECT_EQ(text.find("Setup and hold at every table entry"), std::string::npos) << text;
}

TEST(CellReport, SettledPairsNamed) {
  ct::CellRecord record = record_with_grid({0.1, 0.3, 0.5});
  EXPECT_NE(report_text(record, "none.rpt")
                .find("started from a settled grid of the control file, with no midpoint round of that grid: none\n"),
            std::string::npos);
  record.settled = {{"A1", "Y"}, {"B1", "Y"}};
  EXPECT_NE(report_text(record, "two.rpt")
                .find("started from a settled grid of the control file, with no midpoint round of that grid: "
                      "A1 -> Y, B1 -> Y\n"),
            std::string::npos);
}
