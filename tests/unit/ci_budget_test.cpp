// ---------------------------------------------------------------------------
// ci_budget_test.cpp - the CI table, its ceiling and the budget subcommand
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <sstream>
#include <string>
#include <vector>

#include <CLI/CLI.hpp>

#include "report/budget_command.h"
#include "report/ci_budget.h"
#include "report/session_totals.h"
#include "test_support.h"

using ct::test::expect_error;

namespace {

std::string case_path(const std::string& name) { return std::string(CT_SOURCE_DIR) + "/tests/cases/budget/" + name; }

// The made-up run of tests/cases/budget: 2340 session-seconds (39 minutes)
// over five sessions, and the faults of ci_rc
ct::CiBudget budget_of(const std::string& steps_file) {
  const std::vector<ct::SignoffTimes> signoff_runs = {ct::read_signoff_times(case_path("signoff/ci_rc")),
                                                      ct::read_signoff_times(case_path("signoff/ci_plain"))};
  return ct::ci_budget(ct::read_ci_steps(case_path(steps_file)), ct::read_session_totals(case_path("run")),
                       signoff_runs);
}

// The table row that starts with "| NAME |"
std::string row_of(const std::string& text, const std::string& name) {
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line))
    if (line.rfind("| " + name + " |", 0) == 0) return line;
  ADD_FAILURE() << "no row " << name << " in\n" << text;
  return "";
}

}  // namespace

// ---------------------------------------------------------------------------
// Ceiling
// ---------------------------------------------------------------------------

// 2100 s of wall is 35 minutes. Two cores spend 39 / 2 = 19.5 of them in
// ngspice, so 35 - 19.5 = 15.5 lie outside it and the ceiling is
// 2 x (60 - 15.5) = 89 session-minutes.
TEST(CiBudget, CeilingOfAMadeUpRunByHand) {
  const ct::CiBudget budget = budget_of("steps.txt");
  EXPECT_EQ(budget.cores, 2u);
  EXPECT_DOUBLE_EQ(budget.wall_minutes, 35.0);
  EXPECT_DOUBLE_EQ(budget.sample_session_minutes, 39.0);
  EXPECT_DOUBLE_EQ(budget.non_ngspice_minutes(), 15.5);
  EXPECT_DOUBLE_EQ(budget.ceiling_session_minutes(), 89.0);
  EXPECT_FALSE(budget.past_ceiling());

  const ct::CiSteps steps = ct::read_ci_steps(case_path("steps.txt"));
  const std::string text = ct::text_ci_budget(budget, steps, {});
  EXPECT_EQ(row_of(text, "sky130_fd_sc_hd__a21oi_2"), "| sky130_fd_sc_hd__a21oi_2 | plain | tt_025C_1v80 | 1 | 9.00 | |");
  EXPECT_NE(text.find("| sky130_fd_sc_hd__a21oi_2 | rc | tt_025C_1v80 | 2 | 15.00 | |"), std::string::npos) << text;
  EXPECT_EQ(row_of(text, "sky130_fd_sc_hd__dfrtp_4"), "| sky130_fd_sc_hd__dfrtp_4 | rc | tt_025C_1v80 | 1 | 12.00 | |");
  EXPECT_EQ(row_of(text, "paths"), "| paths | rc | tt_025C_1v80 | 1 | 3.00 | |");
  EXPECT_EQ(row_of(text, "sample"), "| sample | | | 5 | 39.00 | within the ceiling |");
  EXPECT_EQ(row_of(text, "outside ngspice"), "| outside ngspice | | | | 15.50 | 35.00 wall less 39.00 / 2 |");
  EXPECT_EQ(row_of(text, "ceiling"), "| ceiling | | | | 89.00 | 2 x (60 - 15.50) |");
  EXPECT_EQ(row_of(text, "lib"), "| lib | 18.00 |");
  EXPECT_EQ(row_of(text, "total"), "| total | 35.00 |");
}

// 3600.6 s of wall leaves 2 x (60 - (60.01 - 19.5)) = 38.98 session-minutes,
// 0.02 short of the sample's 39
TEST(CiBudget, SampleJustPastTheCeilingIsMarked) {
  const ct::CiBudget budget = budget_of("steps_just_past.txt");
  EXPECT_NEAR(budget.ceiling_session_minutes(), 38.98, 1e-9);
  EXPECT_TRUE(budget.past_ceiling());
  const std::string text = ct::text_ci_budget(budget, ct::read_ci_steps(case_path("steps_just_past.txt")), {});
  EXPECT_EQ(row_of(text, "sample"), "| sample | | | 5 | 39.00 | PAST THE CEILING |");
}

// 3599.4 s of wall leaves 39.02 session-minutes, 0.02 above the sample
TEST(CiBudget, SampleJustUnderTheCeilingIsNotMarked) {
  const ct::CiBudget budget = budget_of("steps_just_under.txt");
  EXPECT_NEAR(budget.ceiling_session_minutes(), 39.02, 1e-9);
  EXPECT_FALSE(budget.past_ceiling());
  const std::string text = ct::text_ci_budget(budget, ct::read_ci_steps(case_path("steps_just_under.txt")), {});
  EXPECT_EQ(row_of(text, "sample"), "| sample | | | 5 | 39.00 | within the ceiling |");
  EXPECT_EQ(text.find("PAST"), std::string::npos) << text;
}

// signoff's copy keeps no run folder, so the faults count as not found and
// never as zero session-minutes
TEST(CiBudget, FaultsOfASignoffRunAreNotCounted) {
  const ct::CiBudget budget = budget_of("steps.txt");
  ASSERT_EQ(budget.units.size(), 5u);
  const ct::BudgetUnit& faults = budget.units.back();
  EXPECT_EQ(faults.unit, "faults of ci_rc");
  EXPECT_FALSE(faults.counted);
  EXPECT_DOUBLE_EQ(budget.sample_session_minutes, 39.0);

  const std::vector<ct::SignoffTimes> signoff_runs = {ct::read_signoff_times(case_path("signoff/ci_rc"))};
  const std::string text = ct::text_ci_budget(budget, ct::read_ci_steps(case_path("steps.txt")), signoff_runs);
  EXPECT_EQ(row_of(text, "faults of ci_rc"),
            "| faults of ci_rc | - | - | not found | not counted | run folders not kept by signoff, 64 s in its "
            "faults check |");
  EXPECT_EQ(row_of(text, "ci_rc"), "| ci_rc | lock | n/a | 0.0 |");
  EXPECT_NE(text.find("| ci_rc | faults | pass | 64.0 |"), std::string::npos) << text;
}

// ---------------------------------------------------------------------------
// Failures
// ---------------------------------------------------------------------------

TEST(CiBudget, MissingOrGarbledStepsFail) {
  expect_error([] { ct::read_ci_steps(case_path("no_such_steps.txt")); }, "cannot read CI step timings");
  expect_error([] { ct::read_ci_steps(case_path("steps_garbled.txt")); },
               "steps_garbled.txt line 6: '1080,0' is not a number of seconds");
  expect_error([] { ct::read_ci_steps(case_path("steps_no_total.txt")); },
               "has no total line, so the run it times did not end");
  expect_error([] { ct::read_ci_steps(case_path("steps_past_total.txt")); },
               "the steps add up to 2080.0 s, more than the total 2000.0 s");

  const ct::test::fs::path folder = ct::test::scratch("steps");
  auto steps_of = [&folder](const std::string& text) {
    return ct::read_ci_steps(ct::test::write_text(folder, "ci_steps.txt", text));
  };
  EXPECT_EQ(steps_of("cores 2\nstep unit 1.5\n\ntotal 2.0\n").steps.size(), 1u);
  expect_error([&] { steps_of(""); }, "has no 'cores N' line");
  expect_error([&] { steps_of("step unit 1.5\ntotal 2.0\n"); }, "line 1: 'step unit 1.5' is not 'cores N' first");
  expect_error([&] { steps_of("cores 0\ntotal 2.0\n"); }, "'0' is not a count of cores");
  expect_error([&] { steps_of("cores two\ntotal 2.0\n"); }, "'two' is not a count of cores");
  expect_error([&] { steps_of("cores 2\nstep unit\ntotal 2.0\n"); }, "line 2: 'step unit' is not");
  expect_error([&] { steps_of("cores 2\nstep unit -1.0\ntotal 2.0\n"); }, "-1.0 seconds is negative");
  expect_error([&] { steps_of("cores 2\nstep unit nan\ntotal 2.0\n"); }, "'nan' is not a number of seconds");
  expect_error([&] { steps_of("cores 2\ntotal 2.0\nstep unit 1.0\n"); }, "line 3: 'step unit 1.0' follows the total");
  expect_error([&] { steps_of("cores 2\ntotal 2.0\ntotal 2.0\n"); }, "follows the total line");
}

TEST(CiBudget, MissingOrGarbledSignoffReportFails) {
  expect_error([] { ct::read_signoff_times(case_path("signoff/no_such_run")); }, "cannot read signoff report");
  expect_error([] { ct::read_signoff_times(case_path("signoff/no_seconds")); },
               "report.json: check liberty has no status or seconds");

  const ct::test::fs::path folder = ct::test::scratch("report");
  ct::test::write_text(folder, "report.json", "{\"name\": \"ci_rc\", \"checks\": {\"faults\": ");
  expect_error([&] { ct::read_signoff_times(folder.string()); }, "does not read");
  ct::test::write_text(folder, "report.json", "{\"name\": \"ci_rc\", \"checks\": {}}");
  expect_error([&] { ct::read_signoff_times(folder.string()); }, "has no checks");
  ct::test::write_text(folder, "report.json", "{\"checks\": {\"faults\": {\"status\": \"pass\", \"seconds\": 1}}}");
  expect_error([&] { ct::read_signoff_times(folder.string()); }, "has no name");
}

TEST(CiBudget, SubcommandWritesTheTableAndFailsOnAMissingInput) {
  const ct::test::fs::path folder = ct::test::scratch("subcommand");
  const std::string out = (folder / "ci_budget.md").string();
  testing::internal::CaptureStdout();
  ct::test::run_command_line(ct::add_budget_subcommand,
                             {"celltiming", "budget", "--steps", case_path("steps_just_past.txt"), "--run",
                              case_path("run"), "--signoff", case_path("signoff/ci_rc"), "-o", out});
  const std::string printed = testing::internal::GetCapturedStdout();
  EXPECT_NE(printed.find("| sample | | | 5 | 39.00 | PAST THE CEILING |"), std::string::npos) << printed;
  EXPECT_EQ(ct::test::read_text(out), printed);

  expect_error(
      [] {
        ct::test::run_command_line(ct::add_budget_subcommand,
                                   {"celltiming", "budget", "--steps", case_path("steps.txt"), "--run",
                                    case_path("no_such_run")});
      },
      "does not exist");
  expect_error(
      [] {
        ct::test::run_command_line(ct::add_budget_subcommand, {"celltiming", "budget", "--steps",
                                                               case_path("steps_no_total.txt"), "--run",
                                                               case_path("run")});
      },
      "has no total line");
}
