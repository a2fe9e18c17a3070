// ---------------------------------------------------------------------------
// constraint_measure_test.cpp - setup and hold sessions on made-up flops
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "core/types.h"
#include "logic/function.h"
#include "logic/sequential_arcs.h"
#include "measure/constraint.h"
#include "measure/constraint_table.h"
#include "test_support.h"

namespace fs = std::filesystem;
using namespace ct;
using ct::test::expect_error;

namespace {

std::vector<ArcGroup> flop_arcs() {
  const Function output("IQ"), next_state("D"), clear("!RESET_B");
  return enumerate_sequential_arcs("Q", output, {"CLK", &next_state, &clear}, {"CLK", "D", "RESET_B"});
}

// A flop of tests/cases/spice/ct_flop.spice, with no device models
LoadDelayCell made_up_flop(const std::string& cell_name, const fs::path& folder) {
  LoadDelayCell cell = ct::test::rc_inverter(cell_name, folder, 3);
  cell.netlist_path = CT_SOURCE_DIR "/tests/cases/spice/ct_flop.spice";
  cell.ports = {"CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"};
  cell.outputs = {"Q"};
  cell.flop_settings = {0.2, 1.0, 2.0, 10.0, 0.12, 1.97, 1.0, 3};
  return cell;
}

ConstraintSettings made_up_settings() {
  ConstraintSettings settings;
  settings.window_low_ns = -1.5;
  settings.window_high_ns = 2.5;
  settings.resolution_ps = 1.0;
  settings.max_steps = 16;
  settings.pushout_pct = 10;
  settings.liberty_criterion = ConstraintCriterion::pushout;
  settings.q_load_pf = 0.001;
  settings.scan_steps = 4;
  // The made-up flops switch on ideal thresholds with no device to slow the
  // simulator's steps, so their hand calculations hold at [clock_q]'s 1.97 ps
  settings.max_step_ps = 1.97;
  settings.max_step_per_slew = 0.12;
  settings.half_period_per_slew = 2.0;
  return settings;
}

// Both searches of one request, one session on one thread
ConstraintOutcome measure_one(const LoadDelayCell& cell, const ConstraintRequest& request,
                              const ConstraintSettings& settings, Cache& cache) {
  return measure_constraints(cell, flop_arcs(), {request}, settings, CT_SOURCE_DIR "/decks/constraint.sp", cache,
                             {"ngspice", 1})
      .front();
}

const ConstraintSearch& search_of(const ConstraintOutcome& outcome, ConstraintCriterion criterion) {
  return criterion == ConstraintCriterion::pushout ? *outcome.pushout : *outcome.pass_fail;
}

}  // namespace

// Hand calculation on ct_flop_offset. The master holds D's voltage at the
// clock's 50% crossing, and Q settles towards 1.8 V / (1 + exp(-(master +
// 0.1 - 0.9) / 0.02)) with tau = 80 kohm x 1 fF, far inside the settle time.
// A 0.1 ns data slew is a full ramp of 0.1 / 0.6 ns, 10.8 V/ns at 50%.
//   pass-fail: captured where master + 0.1 lies on the captured side of 0.9 V,
//     so 0.1 V / 10.8 V/ns = 9.259 ps from the data edge's 50% crossing.
//   pushout: CLK to Q = tau ln(Q_f / (Q_f - 0.9)) against tau ln 2 for a full
//     swing, 10% over it at Q_f = 1.6870 V, so master + 0.1 - 0.9 = 0.05406 V
//     away from the threshold, and 0.1 - 0.05406 = 0.04594 V or 0.1 + 0.05406 =
//     0.15406 V from 0.9 V on the data edge: 4.253 ps or 14.265 ps.
// Setup of a rising edge: D must be above 0.8 V at the clock, which it is
// 9.259 ps before its 50% crossing, so setup is -9.259 ps (pass-fail) and
// -4.253 ps (pushout). A falling edge must be below 0.8 V: +9.259 and
// +14.265 ps. Hold turns these over: a rising D leaves 0 captured until it
// passes 0.8 V, +9.259 and +14.265 ps, and a falling one -9.259 and -4.253 ps.
TEST(ConstraintMeasure, MadeUpFlopMatchesTheHandCalculation) {
  const fs::path folder = ct::test::scratch("made_up_constraint");
  const LoadDelayCell cell = made_up_flop("ct_flop_offset", folder);
  const ConstraintSettings settings = made_up_settings();
  Cache cache((folder / "cache").string(), "ngspice", false, folder.string());

  const double slope_v_per_ps = 1.8 / (0.1 / 0.6) / 1000;
  const double q_final_v = 0.9 * std::exp(1.1 * std::log(2.0)) / (std::exp(1.1 * std::log(2.0)) - 1);
  const double pushout_v = 0.02 * -std::log(1.8 / q_final_v - 1);
  const double pass_fail_ps = 0.1 / slope_v_per_ps;
  const double pushout_near_ps = (0.1 - pushout_v) / slope_v_per_ps;
  const double pushout_far_ps = (0.1 + pushout_v) / slope_v_per_ps;
  EXPECT_NEAR(pass_fail_ps, 9.259, 0.001);
  EXPECT_NEAR(pushout_near_ps, 4.253, 0.001);
  EXPECT_NEAR(pushout_far_ps, 14.265, 0.001);

  struct Case {
    const char* timing_type;
    bool data_rises;
    double pass_fail_ps;
    double pushout_ps;
  };
  const Case cases[] = {
      {"setup_rising", true, -pass_fail_ps, -pushout_near_ps},
      {"setup_rising", false, pass_fail_ps, pushout_far_ps},
      {"hold_rising", true, pass_fail_ps, pushout_far_ps},
      {"hold_rising", false, -pass_fail_ps, -pushout_near_ps},
  };
  std::vector<ConstraintRequest> requests;
  for (const Case& item : cases) requests.push_back({"D", item.timing_type, item.data_rises, 0.1, 0.1});
  const std::vector<ConstraintOutcome> outcomes = measure_constraints(
      cell, flop_arcs(), requests, settings, CT_SOURCE_DIR "/decks/constraint.sp", cache, {"ngspice", 4});

  // The passing bound lies at most one unit above the boundary; 1 ps more
  // is left for the 1.97 ps time step, which moves the switch's instant
  const double unit_ps = plan_constraint_search(settings).unit_ns * 1000;
  const double slack_ps = 1.0;
  ASSERT_EQ(outcomes.size(), 4u);
  for (std::size_t index = 0; index < outcomes.size(); ++index) {
    const Case& item = cases[index];
    const std::string name = describe(requests[index]);
    const double pass_fail = search_of(outcomes[index], ConstraintCriterion::pass_fail).passing_offset_ns * 1000;
    const double pushout = search_of(outcomes[index], ConstraintCriterion::pushout).passing_offset_ns * 1000;
    EXPECT_GE(pass_fail, item.pass_fail_ps - slack_ps) << name;
    EXPECT_LE(pass_fail, item.pass_fail_ps + unit_ps + slack_ps) << name;
    EXPECT_GE(pushout, item.pushout_ps - slack_ps) << name;
    EXPECT_LE(pushout, item.pushout_ps + unit_ps + slack_ps) << name;
    EXPECT_NEAR(outcomes[index].reference->clk_q_ns, 0.08 * std::log(2.0), cell.flop_settings.max_step_ps * 1e-3)
        << name << ": tau ln 2 within one time step";
    EXPECT_NEAR(outcomes[index].reference->pushout_limit_ns, 1.1 * outcomes[index].reference->clk_q_ns, 1e-5) << name;
  }
}

// A window whose low end already passes (pass-fail at +9.259 ps, pushout
// at +14.265 ps, both below 20 ps) widens by its width to [-2.46, 2.5] ns
// and then finds the hand calculation's boundaries. Without widenings it
// leaves no value, and the session's failure names the window.
TEST(ConstraintMeasure, LowEndThatPassesWidensThenStraddles) {
  const fs::path folder = ct::test::scratch("low_end_passes");
  const LoadDelayCell cell = made_up_flop("ct_flop_offset", folder);
  ConstraintSettings settings = made_up_settings();
  settings.window_low_ns = 0.02;
  Cache cache((folder / "cache").string(), "ngspice", false, folder.string());
  const ConstraintRequest request{"D", "setup_rising", false, 0.1, 0.1};
  const ConstraintOutcome outcome = measure_one(cell, request, settings, cache);
  const double slack_ps = 1.0;
  const double unit_ps = plan_constraint_search(settings).unit_ns * 1000;
  for (const ConstraintSearch* search : {&*outcome.pushout, &*outcome.pass_fail}) {
    EXPECT_EQ(search->widenings, 1);
    EXPECT_DOUBLE_EQ(search->window_low_ns, 0.02 - 2.48);
    EXPECT_DOUBLE_EQ(search->window_high_ns, 2.5);
  }
  EXPECT_GE(outcome.pass_fail->passing_offset_ns * 1000, 9.259 - slack_ps);
  EXPECT_LE(outcome.pass_fail->passing_offset_ns * 1000, 9.259 + unit_ps + slack_ps);
  EXPECT_GE(outcome.pushout->passing_offset_ns * 1000, 14.265 - slack_ps);
  EXPECT_LE(outcome.pushout->passing_offset_ns * 1000, 14.265 + unit_ps + slack_ps);

  settings.max_window_widenings = 0;
  expect_error([&] { measure_one(cell, request, settings, cache); },
      "window [0.02, 2.5] ns does not straddle the boundary, the low end passes and the high end passes, after 0 of "
      "0 widenings");
}

// A rising hold passes from +14.265 ps (pushout) and +9.259 ps (pass-fail),
// so the window [-1, 0.004] ns fails at both ends and widens at its high
// end to [-1, 1.008] ns, where a new reference stands beyond it. A window
// that still fails at both ends after the fixed count fails the search.
TEST(ConstraintMeasure, HoldWindowWidensAtItsHighEndWithANewReference) {
  const fs::path folder = ct::test::scratch("hold_high_end");
  const LoadDelayCell cell = made_up_flop("ct_flop_offset", folder);
  ConstraintSettings settings = made_up_settings();
  settings.window_low_ns = -1.0;
  settings.window_high_ns = 0.004;
  settings.q_load_pf = 0.01;  // a CLK to Q of 0.55 ns, so that 1% lies well above the time step
  Cache cache((folder / "cache").string(), "ngspice", false, folder.string());
  const ConstraintRequest request{"D", "hold_rising", true, 0.1, 0.1};
  const ConstraintOutcome outcome = measure_one(cell, request, settings, cache);
  EXPECT_EQ(outcome.pushout->widenings, 1);
  EXPECT_DOUBLE_EQ(outcome.pushout->window_high_ns, 1.008);
  EXPECT_EQ(outcome.pass_fail->widenings, 1);
  EXPECT_DOUBLE_EQ(outcome.reference->window_high_ns, 1.008);
  EXPECT_EQ(outcome.reference->tries.size(), 2u);
  EXPECT_NEAR(outcome.reference->offset_ns, 1.008 + 0.1 / 0.6 / 2, 1e-5);
  EXPECT_NEAR(outcome.pushout->passing_offset_ns * 1000, 14.265, 2.0);
  EXPECT_NEAR(outcome.pass_fail->passing_offset_ns * 1000, 9.259, 2.0);

  // Never straddling within the count
  settings.window_low_ns = -0.002;
  settings.window_high_ns = 0.001;
  settings.max_window_widenings = 1;
  expect_error([&] { measure_one(cell, request, settings, cache); },
      "window [-0.002, 0.004] ns does not straddle the boundary, the low end fails and the high end fails, after 1 "
      "of 1 widenings");
}

// ct_flop_slow_master charges its master through a 0.7 ns time constant,
// and its output stage is slower the further the master lies from its
// rail, so CLK to Q keeps falling as data arrives earlier. With a 0.3 ns
// data slew (a 0.5 ns ramp) the first pair differs by about 2%, the
// reference moves out until two runs a ramp apart agree within 1%, and with
// no moves allowed it is never flat.
TEST(ConstraintMeasure, ReferenceStillMovingMovesOut) {
  const fs::path folder = ct::test::scratch("moving_reference");
  const LoadDelayCell cell = made_up_flop("ct_flop_slow_master", folder);
  ConstraintSettings settings = made_up_settings();
  settings.q_load_pf = 0.01;
  Cache cache((folder / "cache").string(), "ngspice", false, folder.string());
  const ConstraintRequest request{"D", "setup_rising", true, 0.1, 0.3};
  const ConstraintOutcome outcome = measure_one(cell, request, settings, cache);
  const ConstraintReference& reference = *outcome.reference;
  ASSERT_GE(reference.moves, 1);
  EXPECT_FALSE(reference.tries.front().flat);
  EXPECT_NEAR(reference.data_ramp_ns, 0.5, 1e-5);
  EXPECT_NEAR(reference.offset_ns, 2.5 + 0.25 + reference.moves * 0.5, 1e-5);
  EXPECT_LE(100 * std::fabs(reference.far_clk_q_ns - reference.clk_q_ns) / reference.clk_q_ns, 1.0);
  const auto& first = reference.tries.front();
  EXPECT_GT(100 * std::fabs(*first.far_clk_q_ns - *first.clk_q_ns) / *first.clk_q_ns, 1.0);

  settings.max_reference_moves = 0;
  expect_error([&] { measure_one(cell, request, settings, cache); },
      "no flat reference at clock_slew_ns=0.1 data_slew_ns=0.3 after 0 moves");
}

// Two points in one session, and direct runs after one another: ngspice 45
// overwrote vectors made by compose after the first transient, so the
// second point and every later run read other offsets and slews
TEST(ConstraintMeasure, SecondPointAndLaterRunsKeepTheirValues) {
  const fs::path folder = ct::test::scratch("two_points");
  const LoadDelayCell cell = made_up_flop("ct_flop_offset", folder);
  ConstraintSettings settings = made_up_settings();
  settings.liberty_criterion = ConstraintCriterion::pass_fail;
  const ConstraintPlan plan = plan_constraint_search(settings);
  const ConstraintRequest request{"D", "setup_rising", true, 0.1, 0.1};
  const std::vector<ArcGroup> arcs = flop_arcs();

  // Search: data slews of 0.1 and 0.2 ns, 10.8 and 5.4 V/ns at 50%
  Session search;
  search.name = "two_points";
  search.run_folder = (folder / "search").string();
  search.deck_text = write_constraint_deck(
      constraint_deck_inputs(cell, arcs, request, settings, plan, read_deck_template(CT_SOURCE_DIR "/decks/constraint.sp")),
      {deck_point(0.1, 0.1, SecondSearch::none), deck_point(0.1, 0.2, SecondSearch::none)});
  search.expected_keys = {"point"};
  search.expected_lines = kAnyLineCount;
  const SessionResult searched = run_session(search, "ngspice");
  ASSERT_TRUE(searched.ok) << searched.failure;
  const double unit_ps = plan.unit_ns * 1000, slack_ps = 1.0;
  const double expected_ps[] = {-0.1 / (1.8 / (0.1 / 0.6)) * 1000, -0.1 / (1.8 / (0.2 / 0.6)) * 1000};
  for (int point = 0; point < 2; ++point) {
    const ConstraintReference reference = read_constraint_reference(searched.records, point, plan, settings.pushout_pct);
    EXPECT_DOUBLE_EQ(reference.data_slew_ns, point == 0 ? 0.1 : 0.2);
    const double found_ps =
        read_constraint_search(searched.records, point, ConstraintCriterion::pass_fail, plan, reference)
            .passing_offset_ns * 1000;
    EXPECT_GE(found_ps, expected_ps[point] - slack_ps) << "point " << point;
    EXPECT_LE(found_ps, expected_ps[point] + unit_ps + slack_ps) << "point " << point;
  }

  // Direct runs either side of point 0's boundary, -9.259 ps
  const std::vector<std::pair<double, double>> requested = {
      {2.5, settings.q_load_pf}, {-0.012, settings.q_load_pf}, {-0.007, settings.q_load_pf}, {2.5, 0.0}};
  Session direct;
  direct.name = "direct_runs";
  direct.run_folder = (folder / "direct").string();
  direct.deck_text = write_constraint_direct_deck(
      constraint_deck_inputs(cell, arcs, request, settings, plan,
                             read_deck_template(CT_SOURCE_DIR "/decks/constraint_direct.sp")),
      deck_point(0.1, 0.1), 0, requested);
  direct.expected_keys = {"run", "offset_ns", "load_pf", "captured"};
  direct.expected_lines = requested.size();
  const SessionResult ran = run_session(direct, "ngspice");
  ASSERT_TRUE(ran.ok) << ran.failure;
  const std::vector<DirectRun> runs = read_direct_runs(ran.records, requested);
  EXPECT_TRUE(runs[0].captured);
  EXPECT_FALSE(runs[1].captured);
  EXPECT_TRUE(runs[2].captured);
  EXPECT_NEAR(pick_pushout_reference(runs, 2.5, settings.q_load_pf), 0.08 * std::log(2.0), 0.002);
  ASSERT_TRUE(runs[3].clk_q_ns.has_value());
  EXPECT_LT(*runs[3].clk_q_ns, *runs[0].clk_q_ns) << "the unloaded run is faster";
}

// The reference line must be of the requested point: its slews are read
// against the request's, so slews swapped between the clock and the data
// pin, or a factor of 2 on one, fail before any search is read
TEST(ConstraintMeasure, ReferenceOfOtherSlewsFails) {
  const ConstraintSettings settings = made_up_settings();
  const ConstraintPlan plan = plan_constraint_search(settings);
  const double clk_q_ns = 0.4;
  const double ramp_ns = 0.5 / 0.6;
  SessionResult result;
  result.ok = true;
  result.records = {{{"point", 0},
                     {"reference", 1},
                     {"try", 0},
                     {"window_high_ns", plan.window_high_ns},
                     {"moves", 0},
                     {"clock_slew_ns", 0.01},
                     {"data_slew_ns", 0.5},
                     {"data_ramp_ns", ramp_ns},
                     {"offset_ns", plan.window_high_ns + ramp_ns / 2},
                     {"captured", 1},
                     {"clk_q_ns", clk_q_ns},
                     {"far_offset_ns", plan.window_high_ns + ramp_ns * 3 / 2},
                     {"far_captured", 1},
                     {"far_clk_q_ns", clk_q_ns},
                     {"flat", 1},
                     {"pushout_limit_ns", clk_q_ns * (1 + settings.pushout_pct / 100)},
                     {"settle_ns", 3.02},
                     {"window_doublings", 0},
                     {"step_ps", 1.2}}};
  const auto failure_for = [&](double clock_slew_ns, double data_slew_ns) {
    const ConstraintRequest request = {"D", "setup_rising", true, clock_slew_ns, data_slew_ns};
    return read_constraint_outcome(request, result, plan, settings).failure;
  };
  // The request of the line: the reference reads, and only the missing steps fail
  const std::string same = failure_for(0.01, 0.5);
  EXPECT_EQ(same.find("slews"), std::string::npos) << same;
  EXPECT_NE(same.find("no step lines"), std::string::npos) << same;
  for (const auto& [clock_slew_ns, data_slew_ns] :
       std::vector<std::pair<double, double>>{{0.5, 0.01}, {0.02, 0.5}, {0.01, 0.25}}) {
    const std::string failure = failure_for(clock_slew_ns, data_slew_ns);
    EXPECT_NE(failure.find("the reference line gives slews (0.01, 0.5) ns"), std::string::npos) << failure;
    EXPECT_EQ(failure.find("no step lines"), std::string::npos) << failure;
  }
}

// A hold table session on ct_flop_offset, whose bounds scale with the data
// slew (hand calculation above): hold_rising of a rising D passes pass-fail
// at 9.259 ps and pushout at 14.265 ps per 0.1 ns of data slew. Point 1
// starts from point 0's result +-100 ps and straddles there; point 2, at
// 1.5 ns (213.98 ps), lies past point 1's bracket and falls back to the full
// window, and so does point 3 at 5 ns. Between the two bounds Q is captured
// but late, so in pushout mode every point continues pass-fail below the
// pushout bound, and in pass-fail mode CLK to Q at the pass-fail bound is
// past the limit, so pushout continues above it. At 5 ns the bounds lie
// 250 ps apart, more than the 200 ps window of a continuation, whose far
// end then does not straddle and widens.
TEST(ConstraintMeasure, TableSessionBracketsAndAgreesInBothModes) {
  const fs::path folder = ct::test::scratch("table_session");
  const LoadDelayCell cell = made_up_flop("ct_flop_offset", folder);
  const double slope_v_per_ps_at_0_1 = 1.8 / (0.1 / 0.6) / 1000;
  const double q_final_v = 0.9 * std::exp(1.1 * std::log(2.0)) / (std::exp(1.1 * std::log(2.0)) - 1);
  const double pushout_v = 0.02 * -std::log(1.8 / q_final_v - 1);
  const double pass_fail_per_0_1_ps = 0.1 / slope_v_per_ps_at_0_1;
  const double pushout_per_0_1_ps = (0.1 + pushout_v) / slope_v_per_ps_at_0_1;
  const double data_slews_ns[] = {0.1, 0.2, 1.5, 5.0};

  for (ConstraintCriterion liberty : {ConstraintCriterion::pushout, ConstraintCriterion::pass_fail}) {
    ConstraintSettings settings = made_up_settings();
    settings.liberty_criterion = liberty;
    const ConstraintPlan plan = plan_constraint_search(settings);
    ConstraintPointSet set{"D", "hold_rising", true, {}, std::string("table_") + criterion_name(liberty)};
    for (std::size_t index = 0; index < 4; ++index) {
      ConstraintDeckPoint point = deck_point(0.1, data_slews_ns[index], SecondSearch::agreement);
      if (index > 0) point.first_centre = {SearchCentre::Kind::point_result, static_cast<int>(index) - 1, 0};
      set.points.push_back(point);
    }
    Cache cache((folder / "cache").string(), "ngspice", false, folder.string());
    const std::vector<ConstraintPointResult> results =
        measure_constraint_sets(cell, flop_arcs(), {set}, settings, CT_SOURCE_DIR "/decks/constraint.sp", cache,
                                {"ngspice", 1})
            .front();
    ASSERT_EQ(results.size(), 4u);
    const double unit_ps = 1000 * plan.unit_ns;
    for (std::size_t index = 0; index < 4; ++index) {
      const ConstraintPointResult& result = results[index];
      const double scale = data_slews_ns[index] / 0.1;
      // A slow data edge moves the master little a ps (0.7 mV at 1.5 ns), so
      // the error of CLK to Q from the 2 ps time step moves the pushout
      // bound: 216.0 against 213.99 ps at 1.5 ns and 726.2 against 713.3 ps
      // at 5 ns. The bound is held to 2% of itself there.
      const double slack_ps = index >= 2 ? 1.0 + 0.02 * pushout_per_0_1_ps * scale : 1.0;
      const double pushout_ps = pushout_per_0_1_ps * scale, pass_fail_ps = pass_fail_per_0_1_ps * scale;
      const bool pushout_first = liberty == ConstraintCriterion::pushout;
      const ConstraintSearch& pushout = pushout_first ? result.liberty : *result.other;
      const ConstraintSearch& pass_fail = pushout_first ? *result.other : result.liberty;
      EXPECT_EQ(result.other_how, "continued") << index;
      EXPECT_NEAR(1000 * pushout.passing_offset_ns, pushout_ps, unit_ps + slack_ps) << index;
      EXPECT_NEAR(1000 * pass_fail.passing_offset_ns, pass_fail_ps, unit_ps + slack_ps) << index;
      const SearchStart::Kind first_start = result.liberty.start.kind;
      EXPECT_EQ(first_start, index == 0 ? SearchStart::Kind::full_window : SearchStart::Kind::bracket) << index;
      EXPECT_EQ(result.liberty.fell_back, index >= 2) << index;
      EXPECT_EQ(result.other->start.kind, pushout_first ? SearchStart::Kind::below : SearchStart::Kind::above) << index;
      EXPECT_EQ(result.other->widenings, index == 3 ? 1 : 0) << index;
    }
  }
}

namespace {

// One session of `set`'s hold points on one thread, its records kept
SessionResult run_hold_point(const LoadDelayCell& cell, const ConstraintPointSet& set,
                             const ConstraintSettings& settings, const fs::path& folder) {
  Session session;
  session.name = set.session_name;
  session.run_folder = (folder / set.session_name).string();
  session.deck_text = write_constraint_deck(
      constraint_deck_inputs(cell, flop_arcs(), {set.pin, set.timing_type, set.data_rises, 0.1, 0.1}, settings,
                             plan_constraint_search(settings), read_deck_template(CT_SOURCE_DIR "/decks/constraint.sp")),
      set.points);
  session.expected_keys = {"point"};
  session.expected_lines = kAnyLineCount;
  return run_session(session, "ngspice");
}

}  // namespace

// The reader holds the agreement rule against the lines that the deck
// printed: a continuation that is missing where the failing step captured,
// one printed where that step did not capture, and second-search lines of a
// point that runs none each fail (one hold point of ct_flop_offset, whose
// failing pushout step captures a late Q)
TEST(ConstraintMeasure, AgreementContinuationMustMatchTheCapturedFlag) {
  const fs::path folder = ct::test::scratch("agreement_lines");
  const LoadDelayCell cell = made_up_flop("ct_flop_offset", folder);
  const ConstraintSettings settings = made_up_settings();
  const ConstraintPlan plan = plan_constraint_search(settings);
  const ConstraintPointSet set{"D", "hold_rising", true, {deck_point(0.1, 0.1, SecondSearch::agreement)},
                               "agreement"};
  const SessionResult result = run_hold_point(cell, set, settings, folder);
  ASSERT_TRUE(result.ok) << result.failure;
  const std::vector<ConstraintPointResult> read = read_constraint_set(result.records, set, plan, settings);
  ASSERT_EQ(read.front().other_how, "continued");

  // No continuation printed
  std::vector<CtRecord> without;
  for (const CtRecord& record : result.records)
    if (record.count("reference") || record.at("pushout") == 1) without.push_back(record);
  expect_error([&] { read_constraint_set(without, set, plan, settings); },
               "the agreement rule asks for a continued search, and none was printed");

  // The failing step made to not capture: the continuation is then one too many
  std::vector<CtRecord> uncaptured = result.records;
  const ConstraintSearch& pushout = read.front().liberty;
  for (CtRecord& record : uncaptured)
    if (!record.count("reference") && record.at("pushout") == 1 &&
        record.at("window") == pushout.widenings && record.at("index") == pushout.failing_index) {
      record["captured"] = 0;
      record.erase("clk_q_ns");
    }
  expect_error([&] { read_constraint_set(uncaptured, set, plan, settings); },
               "a continued search was printed where the agreement rule asks for none");

  // Without its continuation that point agrees within the step
  std::vector<CtRecord> agreed;
  for (const CtRecord& record : uncaptured)
    if (record.count("reference") || record.at("pushout") == 1) agreed.push_back(record);
  const ConstraintPointResult within = read_constraint_set(agreed, set, plan, settings).front();
  EXPECT_EQ(within.other_how, "agreed");
  const ConstraintPointRecord entry = constraint_point_record(within, "CLK", "hold_rising", true, settings, "D");
  ASSERT_TRUE(entry.pass_fail.has_value());
  EXPECT_EQ(entry.pass_fail->how, "agreed");
  EXPECT_DOUBLE_EQ(entry.pass_fail->bound_ns, entry.pushout->bound_ns);

  // A point that runs no second search
  ConstraintPointSet first_only = set;
  first_only.points.front().second = SecondSearch::none;
  expect_error([&] { read_constraint_set(result.records, first_only, plan, settings); },
               "pass_fail search lines printed for a point that runs none");
}

// In pass-fail mode the rule reads CLK to Q at the passing offset: past the
// limit a pushout search continues above it, and within it the criteria
// agree, so the same lines with that CLK to Q made short read as agreed
TEST(ConstraintMeasure, PassFailModeAgreementFollowsClkQAtThePassingOffset) {
  const fs::path folder = ct::test::scratch("agreement_pass_fail");
  const LoadDelayCell cell = made_up_flop("ct_flop_offset", folder);
  ConstraintSettings settings = made_up_settings();
  settings.liberty_criterion = ConstraintCriterion::pass_fail;
  const ConstraintPlan plan = plan_constraint_search(settings);
  const ConstraintPointSet set{"D", "hold_rising", true, {deck_point(0.1, 0.1, SecondSearch::agreement)},
                               "pass_fail"};
  const SessionResult result = run_hold_point(cell, set, settings, folder);
  ASSERT_TRUE(result.ok) << result.failure;
  const ConstraintPointResult read = read_constraint_set(result.records, set, plan, settings).front();
  ASSERT_EQ(read.other_how, "continued");
  EXPECT_EQ(read.other->start.kind, SearchStart::Kind::above);
  EXPECT_GT(read.liberty.clk_q_at_passing_ns, read.liberty.pushout_limit_ns);

  // CLK to Q at the passing offset set within the limit, and no continuation
  std::vector<CtRecord> within;
  for (CtRecord record : result.records) {
    if (!record.count("reference") && record.at("pushout") == 1) continue;
    if (!record.count("reference") && record.at("index") == read.liberty.passing_index &&
        record.at("window") == read.liberty.widenings)
      record["clk_q_ns"] = read.reference.clk_q_ns;
    within.push_back(record);
  }
  EXPECT_EQ(read_constraint_set(within, set, plan, settings).front().other_how, "agreed");
  // and the continuation alone, with CLK to Q within the limit, is one too many
  std::vector<CtRecord> extra = within;
  for (const CtRecord& record : result.records)
    if (!record.count("reference") && record.at("pushout") == 1) extra.push_back(record);
  expect_error([&] { read_constraint_set(extra, set, plan, settings); },
               "a continued search was printed where the agreement rule asks for none");
}
