// ---------------------------------------------------------------------------
// constraint_check_test.cpp - judges of direct runs against a search
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <limits>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include <fmt/format.h>

#include "core/types.h"
#include "measure/constraint_check.h"
#include "measure/constraint_search.h"
#include "test_support.h"

using namespace ct;
using ct::test::failure_of;

namespace {

double printed(double value) { return std::stod(fmt::format("{:.6g}", value)); }

// Grid of the default plan: -1.5 to 2.5 ns in 4096 units
const ConstraintPlan kPlan = plan_constraint_search(ConstraintSettings{});
const double kUnitNs = kPlan.unit_ns;
constexpr double kReferenceClkQNs = 0.4;
constexpr double kLimitNs = 0.44;
constexpr double kQLoadPf = 0.005;
constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();
constexpr double kInfinity = std::numeric_limits<double>::infinity();

// A made-up data edge: Q captures at offsets from capture_ns up, and CLK to
// Q meets the pushout limit from pushout_ns up
struct MadeUpEdge {
  double capture_ns;
  double pushout_ns;
};

// Setup and hold boundaries of the two data edges; the pushout ones lie
// 12.5 ps later. The hold pair is only 3 units apart.
const MadeUpEdge kSetupRise = {0.0703, 0.0828};
const MadeUpEdge kSetupFall = {0.1172, 0.1297};
const MadeUpEdge kHoldRise = {-0.0371, -0.0246};
const MadeUpEdge kHoldFall = {-0.0400, -0.0275};

DirectRun run_at(const MadeUpEdge& edge, double offset_ns, double load_pf = kQLoadPf) {
  if (offset_ns < edge.capture_ns) return {offset_ns, load_pf, false, std::nullopt};
  return {offset_ns, load_pf, true,
          kReferenceClkQNs + (kLimitNs - kReferenceClkQNs) * std::exp(-(offset_ns - edge.pushout_ns) / 0.05)};
}

// Passing bound of a search on the plan's grid: the first offset at or
// above the boundary
double result_ns(double boundary_ns) {
  return kPlan.offset_ns(static_cast<long>(std::ceil((boundary_ns - kPlan.window_low_ns) / kUnitNs)));
}

// Direct scan of `edge`, scan_steps units either side of a result
std::vector<DirectRun> scan_about(const MadeUpEdge& edge, double result_offset_ns, int scan_steps = 4) {
  std::vector<DirectRun> scan;
  for (int step = -scan_steps; step <= scan_steps; ++step) scan.push_back(run_at(edge, result_offset_ns + step * kUnitNs));
  return scan;
}

std::string scan_failure(const std::vector<DirectRun>& scan, double result_offset_ns) {
  return failure_of([&] {
    std::ostringstream out;
    judge_pass_fail_scan(scan, result_offset_ns, kUnitNs, out);
  });
}

// Pushout judge of `runs` at a result and one unit below it
std::string pushout_failure(const MadeUpEdge& runs, double result_offset_ns) {
  return failure_of([&] {
    std::ostringstream out;
    judge_pushout_direct(run_at(runs, result_offset_ns), run_at(runs, result_offset_ns - kUnitNs), kLimitNs, out);
  });
}

std::string direct_failure(const DirectRun& at_result, const DirectRun& below, double limit_ns = kLimitNs) {
  return failure_of([&] {
    std::ostringstream out;
    judge_pushout_direct(at_result, below, limit_ns, out);
  });
}

std::string limit_failure(double limit_ns, double loaded_clk_q_ns, double pushout_pct = 10,
                          double tolerance_pct = 0.5) {
  return failure_of([&] {
    std::ostringstream out;
    judge_pushout_limit(limit_ns, loaded_clk_q_ns, pushout_pct, tolerance_pct, out);
  });
}

DirectRun captured_run(double offset_ns, double clk_q_ns, double load_pf = kQLoadPf) {
  return {offset_ns, load_pf, true, clk_q_ns};
}

DirectRun missed_run(double offset_ns, double load_pf = kQLoadPf) { return {offset_ns, load_pf, false, std::nullopt}; }

// Scan of 0, 1, ... units from `first_ns`, capturing as `captured` says
std::vector<DirectRun> scan_of(double first_ns, const std::vector<bool>& captured) {
  std::vector<DirectRun> scan;
  for (std::size_t step = 0; step < captured.size(); ++step) {
    const double offset_ns = first_ns + static_cast<double>(step) * kUnitNs;
    scan.push_back(captured[step] ? captured_run(offset_ns, 0.41) : missed_run(offset_ns));
  }
  return scan;
}

// ---------------------------------------------------------------------------
// Direct-run records
// ---------------------------------------------------------------------------

// The reference pair at the window's high end, loaded and not, then a
// pushout result and the offset a unit below it
std::vector<std::pair<double, double>> requested_runs() {
  const double result = result_ns(kSetupRise.pushout_ns);
  return {{2.5, kQLoadPf}, {2.5, 0}, {result, kQLoadPf}, {result - kUnitNs, kQLoadPf}};
}

CtRecord run_line(int run, double offset_ns, double load_pf, bool captured, double clk_q_ns = 0) {
  CtRecord line = {{"run", run}, {"offset_ns", printed(offset_ns)}, {"load_pf", printed(load_pf)}, {"captured", captured}};
  if (captured) line["clk_q_ns"] = printed(clk_q_ns);
  return line;
}

std::vector<CtRecord> run_lines() {
  const auto requested = requested_runs();
  return {run_line(0, requested[0].first, requested[0].second, true, 0.40),
          run_line(1, requested[1].first, requested[1].second, true, 0.33),
          run_line(2, requested[2].first, requested[2].second, true, 0.4398),
          run_line(3, requested[3].first, requested[3].second, false)};
}

std::string runs_failure(const std::vector<CtRecord>& records,
                         const std::vector<std::pair<double, double>>& requested = requested_runs()) {
  return failure_of([&] { read_direct_runs(records, requested); });
}

}  // namespace

TEST(DirectRunsRead, RequestedOrderFromAnyLineOrder) {
  const auto requested = requested_runs();
  std::vector<CtRecord> lines = run_lines();
  for (const auto& records : {lines, std::vector<CtRecord>(lines.rbegin(), lines.rend()),
                              std::vector<CtRecord>{lines[2], lines[0], lines[3], lines[1]}}) {
    const std::vector<DirectRun> runs = read_direct_runs(records, requested);
    ASSERT_EQ(runs.size(), 4u);
    for (std::size_t run = 0; run < runs.size(); ++run) {
      // The requested values, not the six printed digits
      EXPECT_EQ(runs[run].offset_ns, requested[run].first) << run;
      EXPECT_EQ(runs[run].load_pf, requested[run].second) << run;
    }
    EXPECT_NE(runs[2].offset_ns, lines[2].at("offset_ns"));
    EXPECT_TRUE(runs[0].captured);
    EXPECT_DOUBLE_EQ(*runs[0].clk_q_ns, 0.40);
    EXPECT_DOUBLE_EQ(*runs[1].clk_q_ns, 0.33);
    EXPECT_DOUBLE_EQ(*runs[2].clk_q_ns, 0.4398);
    EXPECT_FALSE(runs[3].captured);
    EXPECT_FALSE(runs[3].clk_q_ns.has_value());
  }
}

TEST(DirectRunsRead, FaultsFail) {
  const std::vector<CtRecord> lines = run_lines();
  EXPECT_EQ(runs_failure(lines), "");

  // Run numbers
  std::vector<CtRecord> changed = lines;
  changed.pop_back();
  EXPECT_NE(runs_failure(changed).find("direct run 3: not printed"), std::string::npos);
  changed = lines;
  changed[3]["run"] = 2;
  EXPECT_NE(runs_failure(changed).find("direct run 2: printed twice"), std::string::npos);
  for (double run : {4.0, -1.0, 1.5}) {
    changed = lines;
    changed[3]["run"] = run;
    EXPECT_NE(runs_failure(changed).find("lies outside 0 to 3"), std::string::npos) << run;
  }
  changed = lines;
  changed.push_back(run_line(4, 0, 0, false));
  EXPECT_NE(runs_failure(changed).find("run 4 lies outside 0 to 3"), std::string::npos);

  const std::pair<std::function<void(CtRecord&)>, const char*> cases[] = {
      {[](CtRecord& l) { l["offset_ns"] += 1e-4; }, "direct run 2: offset_ns"},
      {[](CtRecord& l) { l["load_pf"] = 0.006; }, "direct run 2: load_pf 0.006 where 0.005 was requested"},
      {[](CtRecord& l) { l["load_pf"] = 0; }, "direct run 2: load_pf 0 where 0.005 was requested"},
      {[](CtRecord& l) { l["captured"] = 2; }, "direct run 2: captured = 2 is garbled"},
      {[](CtRecord& l) { l["captured"] = 0.5; }, "direct run 2: captured = 0.5 is garbled"},
      {[](CtRecord& l) { l.erase("captured"); }, "direct run 2: a CT line has no captured"},
      {[](CtRecord& l) { l.erase("clk_q_ns"); }, "direct run 2: captured=1 but no clk_q_ns"},
      {[](CtRecord& l) { l["captured"] = 0; }, "direct run 2: captured=0 but a clk_q_ns is printed"},
      {[](CtRecord& l) { l["clk_q_ns"] = kNaN; }, "direct run 2: clk_q_ns = nan is not finite"},
      {[](CtRecord& l) { l.erase("offset_ns"); }, "direct run 2: a CT line has no offset_ns"},
      {[](CtRecord& l) { l.erase("run"); }, "direct runs: a CT line has no run"}};
  for (const auto& [change, expected] : cases) {
    changed = lines;
    change(changed[2]);
    const std::string message = runs_failure(changed);
    EXPECT_NE(message.find(expected), std::string::npos) << expected << "\nmessage: " << message;
  }

  // A load of 0 must be printed as 0, and six digits of an offset are enough
  changed = lines;
  changed[1]["load_pf"] = 1e-5;
  EXPECT_NE(runs_failure(changed).find("direct run 1: load_pf"), std::string::npos);
  changed = lines;
  changed[2]["offset_ns"] *= 1 + 5e-6;
  EXPECT_EQ(runs_failure(changed), "");

  // Requests
  EXPECT_NE(runs_failure({}, {}).find("none requested"), std::string::npos);
  auto requested = requested_runs();
  requested[2].first = kNaN;
  EXPECT_NE(runs_failure(lines, requested).find("requested offset_ns nan"), std::string::npos);
  requested = requested_runs();
  requested[2].second = -0.001;
  EXPECT_NE(runs_failure(lines, requested).find("load_pf -0.001"), std::string::npos);
}

// ---------------------------------------------------------------------------
// Pushout reference and limit
// ---------------------------------------------------------------------------

// The runs hold the reference offset loaded and unloaded; only the loaded
// CLK to Q is the reference, whichever comes first
TEST(PushoutReference, PicksTheLoadedRunInBothOrders) {
  const DirectRun loaded = captured_run(2.5, 0.40);
  const DirectRun unloaded = captured_run(2.5, 0.33, 0);
  const DirectRun elsewhere = captured_run(0.08, 0.43);
  EXPECT_DOUBLE_EQ(pick_pushout_reference({loaded, unloaded, elsewhere}, 2.5, kQLoadPf), 0.40);
  EXPECT_DOUBLE_EQ(pick_pushout_reference({elsewhere, unloaded, loaded}, 2.5, kQLoadPf), 0.40);
  EXPECT_DOUBLE_EQ(pick_pushout_reference({unloaded, loaded}, 2.5 * (1 + 5e-6), kQLoadPf), 0.40);

  const std::string only_unloaded = failure_of([&] { pick_pushout_reference({unloaded, elsewhere}, 2.5, kQLoadPf); });
  EXPECT_NE(only_unloaded.find("no run at 2.5 ns and 0.005 pF"), std::string::npos) << only_unloaded;
  EXPECT_NE(failure_of([&] { pick_pushout_reference({loaded, unloaded, loaded}, 2.5, kQLoadPf); })
                .find("two runs at 2.5 ns and 0.005 pF"),
            std::string::npos);
  EXPECT_NE(failure_of([&] { pick_pushout_reference({missed_run(2.5), unloaded}, 2.5, kQLoadPf); })
                .find("does not capture"),
            std::string::npos);
  // A hand-built run whose flag and CLK to Q disagree
  const DirectRun flagged_missed = {2.5, kQLoadPf, false, 0.40};
  EXPECT_NE(failure_of([&] { pick_pushout_reference({flagged_missed, unloaded}, 2.5, kQLoadPf); })
                .find("does not capture"),
            std::string::npos);
  const DirectRun no_clk_q = {2.5, kQLoadPf, true, std::nullopt};
  EXPECT_NE(failure_of([&] { pick_pushout_reference({no_clk_q, unloaded}, 2.5, kQLoadPf); })
                .find("captures but has no CLK to Q"),
            std::string::npos);
  EXPECT_NE(failure_of([&] { pick_pushout_reference({loaded, unloaded}, 2.5, 0); }).find("q_load_pf 0 is not positive"),
            std::string::npos);
  for (double offset_ns : {kNaN, kInfinity})
    EXPECT_NE(failure_of([&] { pick_pushout_reference({loaded}, offset_ns, kQLoadPf); }).find("is not finite"),
              std::string::npos)
        << offset_ns;
  EXPECT_NE(failure_of([&] { pick_pushout_reference({}, 2.5, kQLoadPf); }).find("no run"), std::string::npos);
}

TEST(PushoutLimitJudge, RatioWithinTolerance) {
  // 10% over a loaded 0.4 ns, within 0.5% of 1.1
  std::ostringstream out;
  judge_pushout_limit(0.44, 0.40, 10, 0.5, out);
  EXPECT_NE(out.str().find("the limit is 1.1000 times the loaded CLK to Q, within 0.5% of 1.1"), std::string::npos)
      << out.str();
  for (double share : {1 + 0.00499, 1 - 0.00499})
    EXPECT_EQ(limit_failure(0.44 * share, 0.40), "") << share;
  for (double share : {1 + 0.00501, 1 - 0.00501}) {
    const std::string message = limit_failure(0.44 * share, 0.40);
    EXPECT_NE(message.find("times the loaded CLK to Q, not"), std::string::npos) << share << ": " << message;
  }

  // The limit of the unloaded CLK to Q, 0.33 ns, falls short of the loaded 0.40 ns
  const std::string unloaded = limit_failure(0.33 * 1.1, 0.40);
  EXPECT_NE(unloaded.find("the limit is 0.9075 times the loaded CLK to Q, not 1.1 within 0.5%"), std::string::npos)
      << unloaded;
  EXPECT_NE(limit_failure(0.4157, 0.4028).find("times the loaded CLK to Q, not"), std::string::npos);
  // Another pushout share moves the target
  EXPECT_EQ(limit_failure(0.48, 0.40, 20), "");
  EXPECT_NE(limit_failure(0.44, 0.40, 20).find("times the loaded CLK to Q, not 1.2"), std::string::npos);
}

TEST(PushoutLimitJudge, BadInputsFail) {
  for (double bad : {0.0, -0.44, kNaN, kInfinity}) {
    EXPECT_NE(limit_failure(bad, 0.40).find("pushout limit"), std::string::npos) << bad;
    EXPECT_NE(limit_failure(0.44, bad).find("loaded CLK to Q"), std::string::npos) << bad;
    EXPECT_NE(limit_failure(0.44, 0.40, bad).find("pushout_pct"), std::string::npos) << bad;
    EXPECT_NE(limit_failure(0.44, 0.40, 10, bad).find("tolerance_pct"), std::string::npos) << bad;
  }
}

// ---------------------------------------------------------------------------
// Runs at a result
// ---------------------------------------------------------------------------

TEST(CapturedAtResultJudge, MustCapture) {
  std::ostringstream out;
  EXPECT_NO_THROW(judge_captured_at_result(captured_run(0.0703, 0.43), out));
  const std::string message = failure_of([&] { judge_captured_at_result(missed_run(0.0703), out); });
  EXPECT_NE(message.find("does not capture at the returned offset"), std::string::npos) << message;
  for (const MadeUpEdge& edge : {kSetupRise, kSetupFall, kHoldRise, kHoldFall}) {
    EXPECT_NO_THROW(judge_captured_at_result(run_at(edge, result_ns(edge.capture_ns)), out));
    EXPECT_NE(failure_of([&] { judge_captured_at_result(run_at(edge, result_ns(edge.capture_ns) - kUnitNs), out); })
                  .find("does not capture at the returned offset"),
              std::string::npos);
  }
}

TEST(PushoutDirectJudge, BoundsOfTheTwoRuns) {
  const double result = 0.0830;
  const double below = result - kUnitNs;
  // At the limit passes, just past it fails; below, the reverse
  EXPECT_EQ(direct_failure(captured_run(result, kLimitNs), captured_run(below, kLimitNs + 1e-9)), "");
  EXPECT_EQ(direct_failure(captured_run(result, 0.41), missed_run(below)), "");
  const std::string late = direct_failure(captured_run(result, kLimitNs + 1e-9), captured_run(below, 0.45));
  EXPECT_NE(late.find("so the result fails the pushout criterion"), std::string::npos) << late;
  EXPECT_NE(late.find("0.45"), std::string::npos) << late;
  EXPECT_NE(late.find("limit 0.44 ns"), std::string::npos) << late;
  const std::string early = direct_failure(captured_run(result, 0.43), captured_run(below, kLimitNs));
  EXPECT_NE(early.find("so the boundary lies more than one unit below the result"), std::string::npos) << early;
  EXPECT_NE(early.find("CLK to Q 0.43 ns"), std::string::npos) << early;
  EXPECT_NE(direct_failure(missed_run(result), missed_run(below)).find("fails the pushout criterion"),
            std::string::npos);

  // Faulty inputs
  EXPECT_NE(direct_failure(captured_run(result, 0.41), missed_run(result)).find("not below"), std::string::npos);
  EXPECT_NE(direct_failure(captured_run(result, 0.41), missed_run(below), 0).find("pushout limit 0"),
            std::string::npos);
  EXPECT_NE(direct_failure(captured_run(result, 0.41), missed_run(below), kNaN).find("pushout limit nan"),
            std::string::npos);
  EXPECT_NE(direct_failure({result, kQLoadPf, true, std::nullopt}, missed_run(below)).find("has no CLK to Q"),
            std::string::npos);
}

TEST(PushoutDirectJudge, TrueResultsPass) {
  for (const MadeUpEdge& edge : {kSetupRise, kSetupFall, kHoldRise, kHoldFall})
    EXPECT_EQ(pushout_failure(edge, result_ns(edge.pushout_ns)), "") << edge.pushout_ns;
}

// A result twice the true one lies far on the passing side, so the run a
// unit below passes too
TEST(PushoutDirectJudge, FactorOfTwoFails) {
  EXPECT_NE(pushout_failure(kSetupRise, 2 * result_ns(kSetupRise.pushout_ns)).find("more than one unit below"),
            std::string::npos);
  EXPECT_NE(pushout_failure(kSetupFall, 2 * result_ns(kSetupFall.pushout_ns)).find("more than one unit below"),
            std::string::npos);
  // Hold results below zero move to the failing side when doubled
  EXPECT_NE(pushout_failure(kHoldRise, 2 * result_ns(kHoldRise.pushout_ns)).find("fails the pushout criterion"),
            std::string::npos);
  EXPECT_NE(pushout_failure(kHoldFall, 2 * result_ns(kHoldFall.pushout_ns)).find("fails the pushout criterion"),
            std::string::npos);
}

// The result of one data edge judged against the runs of the other
TEST(PushoutDirectJudge, SwappedDataEdgeFails) {
  for (const auto& [result_edge, run_edge] : {std::pair{kSetupRise, kSetupFall}, std::pair{kSetupFall, kSetupRise},
                                              std::pair{kHoldRise, kHoldFall}, std::pair{kHoldFall, kHoldRise}}) {
    const std::string message = pushout_failure(run_edge, result_ns(result_edge.pushout_ns));
    EXPECT_NE(message, "") << result_edge.pushout_ns;
  }
  // The hold pair lies 3 units apart, still caught
  EXPECT_NEAR((kHoldRise.pushout_ns - kHoldFall.pushout_ns) / kUnitNs, 3, 0.05);
  EXPECT_NE(pushout_failure(kHoldFall, result_ns(kHoldRise.pushout_ns)).find("more than one unit below"),
            std::string::npos);
  EXPECT_NE(pushout_failure(kHoldRise, result_ns(kHoldFall.pushout_ns)).find("fails the pushout criterion"),
            std::string::npos);
}

// ---------------------------------------------------------------------------
// Scans
// ---------------------------------------------------------------------------

TEST(ScanBoundary, LowestOffsetAboveTheHighestMiss) {
  EXPECT_DOUBLE_EQ(scan_boundary(scan_of(0.07, {false, false, false, true, true, true})), 0.07 + 3 * kUnitNs);
  // Not monotonic: a capture below a miss, then a miss below a capture
  EXPECT_DOUBLE_EQ(scan_boundary(scan_of(0.07, {false, true, false, true, true, true})), 0.07 + 3 * kUnitNs);
  EXPECT_DOUBLE_EQ(scan_boundary(scan_of(0.07, {false, false, false, true, false, true})), 0.07 + 5 * kUnitNs);
  EXPECT_DOUBLE_EQ(scan_boundary(scan_of(0.07, {true, false, true, true, true, true})), 0.07 + 2 * kUnitNs);
  EXPECT_DOUBLE_EQ(scan_boundary(scan_of(0.07, {false, true})), 0.07 + kUnitNs);
}

TEST(ScanBoundary, BoundaryOutsideOrBadScanFails) {
  EXPECT_NE(failure_of([] { scan_boundary(scan_of(0.07, {true, true, true})); }).find("boundary lies below"),
            std::string::npos);
  EXPECT_NE(failure_of([] { scan_boundary(scan_of(0.07, {false, false, false})); }).find("boundary lies above"),
            std::string::npos);
  EXPECT_NE(failure_of([] { scan_boundary(scan_of(0.07, {false, true, false})); }).find("boundary lies above"),
            std::string::npos);
  EXPECT_NE(failure_of([] { scan_boundary({}); }).find("no runs"), std::string::npos);

  std::vector<DirectRun> scan = scan_of(0.07, {false, false, true, true});
  std::swap(scan[1], scan[2]);
  EXPECT_NE(failure_of([&] { scan_boundary(scan); }).find("not strictly increasing"), std::string::npos);
  scan = scan_of(0.07, {false, false, true, true});
  scan[2].offset_ns = scan[1].offset_ns;
  EXPECT_NE(failure_of([&] { scan_boundary(scan); }).find("not strictly increasing"), std::string::npos);
  scan = scan_of(0.07, {false, false, true, true});
  scan[3].offset_ns = kNaN;
  EXPECT_NE(failure_of([&] { scan_boundary(scan); }).find("offset_ns nan is not finite"), std::string::npos);
}

TEST(PassFailScanJudge, OneUnitEitherSide) {
  const std::vector<DirectRun> scan = scan_of(0.07, {false, false, false, false, true, true, true, true, true});
  const double boundary = 0.07 + 4 * kUnitNs;
  std::ostringstream out;
  judge_pass_fail_scan(scan, boundary, kUnitNs, out);
  EXPECT_NE(out.str().find("lie 0.000 units apart"), std::string::npos) << out.str();
  for (double result : {boundary - kUnitNs, boundary + kUnitNs, boundary - kUnitNs - 0.5e-6, boundary + kUnitNs + 0.5e-6})
    EXPECT_EQ(scan_failure(scan, result), "") << result;
  for (double result : {boundary - kUnitNs - 2e-6, boundary + kUnitNs + 2e-6, boundary + 2 * kUnitNs}) {
    const std::string message = scan_failure(scan, result);
    EXPECT_NE(message.find("units apart, more than one"), std::string::npos) << result << ": " << message;
  }
  EXPECT_NE(failure_of([&] { judge_pass_fail_scan(scan, boundary, 0, out); }).find("unit_ns 0"), std::string::npos);
  for (double result : {kNaN, kInfinity, -kInfinity}) {
    const std::string message = failure_of([&] { judge_pass_fail_scan(scan, result, kUnitNs, out); });
    EXPECT_NE(message.find(fmt::format("pass-fail result {} ns", result)), std::string::npos) << message;
  }
  EXPECT_NE(scan_failure(scan_of(0.07, {true, true}), 0.07).find("boundary lies below"), std::string::npos);
}

TEST(PassFailScanJudge, TrueResultsPass) {
  for (const MadeUpEdge& edge : {kSetupRise, kSetupFall, kHoldRise, kHoldFall}) {
    const double result = result_ns(edge.capture_ns);
    EXPECT_EQ(scan_failure(scan_about(edge, result), result), "") << edge.capture_ns;
    EXPECT_EQ(scan_failure(scan_about(edge, result, 1), result), "") << edge.capture_ns;
  }
}

// A doubled result puts the whole scan on one side of the boundary
TEST(PassFailScanJudge, FactorOfTwoFails) {
  for (const MadeUpEdge& edge : {kSetupRise, kSetupFall, kHoldRise, kHoldFall}) {
    const double doubled = 2 * result_ns(edge.capture_ns);
    EXPECT_NE(scan_failure(scan_about(edge, doubled), doubled).find("so the boundary lies"), std::string::npos)
        << edge.capture_ns;
  }
}

// The rising edge's result against the falling edge's runs. Setup lies
// 48 units apart, outside the scan; hold only 3, inside it, where the one
// unit bound catches it.
TEST(PassFailScanJudge, SwappedDataEdgeFails) {
  for (const auto& [result_edge, run_edge] : {std::pair{kSetupRise, kSetupFall}, std::pair{kSetupFall, kSetupRise}}) {
    const double result = result_ns(result_edge.capture_ns);
    EXPECT_NE(scan_failure(scan_about(run_edge, result), result).find("so the boundary lies"), std::string::npos);
  }
  for (const auto& [result_edge, run_edge] : {std::pair{kHoldRise, kHoldFall}, std::pair{kHoldFall, kHoldRise}}) {
    const double result = result_ns(result_edge.capture_ns);
    const std::string message = scan_failure(scan_about(run_edge, result), result);
    EXPECT_NE(message.find("units apart, more than one"), std::string::npos) << message;
  }
}
