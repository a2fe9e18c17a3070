// ---------------------------------------------------------------------------
// session_totals_test.cpp - session totals of run folders and the subcommand
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <sstream>
#include <utility>
#include <vector>

#include <CLI/CLI.hpp>

#include "report/session_totals.h"
#include "report/sessions_command.h"
#include "spice/cache.h"
#include "spice/runner.h"
#include "test_support.h"

namespace fs = std::filesystem;
using ct::test::expect_error;
using ct::test::scratch;

namespace {

std::string case_root(const std::string& name) { return std::string(CT_SOURCE_DIR) + "/tests/cases/sessions/" + name; }

const ct::SessionGroup* find_group(const ct::SessionTotals& totals, const std::string& flow, const std::string& kind,
                                   const std::string& cell) {
  for (const ct::SessionGroup& group : totals.groups)
    if (group.flow == flow && group.kind == kind && group.cell == cell) return &group;
  ADD_FAILURE() << "no group " << flow << " " << kind << " " << cell;
  return nullptr;
}

// Session folder at rc/tt_025C_1v80/CELL/SESSION under root
void write_session(const fs::path& root, const std::string& cell, const std::string& session,
                       const std::string& deck, const std::string& log, const std::string& seconds) {
  const fs::path folder = root / "rc" / "tt_025C_1v80" / cell / session;
  fs::create_directories(folder);
  ct::test::write_text(folder, "deck.sp", deck);
  ct::test::write_text(folder, "ngspice.log", log);
  ct::test::write_text(folder, ct::session_seconds_file, seconds);
}

const char* const tran_deck = "* deck\n.control\n  tran 1p 1n\n.endc\n.end\n";
const char* const one_analysis_log = "Circuit: * deck\n\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n";

// Line lengths of the table below its header lines
std::vector<std::size_t> table_line_lengths(const std::string& text) {
  std::istringstream lines(text);
  std::string line;
  std::vector<std::size_t> lengths;
  bool in_table = false;
  while (std::getline(lines, line)) {
    if (in_table) lengths.push_back(line.size());
    if (line.empty()) in_table = true;
  }
  return lengths;
}

}  // namespace

// ---------------------------------------------------------------------------
// Totals
// ---------------------------------------------------------------------------

TEST(SessionTotals, SummedOverTwoCellsAndTwoKinds) {
  const ct::SessionTotals totals = ct::read_session_totals(case_root("two_kinds"));
  EXPECT_EQ(totals.total.sessions, 6u);
  EXPECT_EQ(totals.total.transients, 17u);
  EXPECT_DOUBLE_EQ(totals.total.session_seconds, 108.0);
  ASSERT_EQ(totals.groups.size(), 5u);

  const std::string text = ct::text_session_totals("two_kinds", totals);
  std::istringstream lines(text);
  std::string line, total_line;
  while (std::getline(lines, line))
    if (line.rfind("total", 0) == 0) total_line = line;
  EXPECT_EQ(ct::split_words(total_line), (std::vector<std::string>{"total", "6", "17", "108.0", "1.80"})) << text;
  EXPECT_NE(text.find("not known from these folders"), std::string::npos) << text;
}

TEST(SessionTotals, PerCellCounts) {
  const ct::SessionTotals totals = ct::read_session_totals(case_root("two_kinds"));
  struct Expected {
    const char* flow;
    const char* kind;
    const char* cell;
    std::size_t sessions;
    std::size_t transients;
    double session_seconds;
  };
  const Expected expected[] = {
      {"cells", "rc", "sky130_fd_sc_hd__a21oi_2", 2, 5, 16.75},
      {"cells", "rc", "sky130_fd_sc_hd__inv_1", 1, 4, 7.0},
      {"cells", "plain", "sky130_fd_sc_hd__a21oi_2", 1, 1, 3.5},
      {"cells", "plain", "sky130_fd_sc_hd__inv_1", 1, 5, 60.75},
      {"paths", "rc", "", 1, 2, 20.0},
  };
  for (const Expected& row : expected) {
    const ct::SessionGroup* group = find_group(totals, row.flow, row.kind, row.cell);
    if (!group) continue;
    EXPECT_EQ(group->corner, "tt_025C_1v80");
    EXPECT_EQ(group->figures.sessions, row.sessions) << row.kind << " " << row.cell;
    EXPECT_EQ(group->figures.transients, row.transients) << row.kind << " " << row.cell;
    EXPECT_DOUBLE_EQ(group->figures.session_seconds, row.session_seconds) << row.kind << " " << row.cell;
  }
  EXPECT_EQ(totals.groups.back().flow, "paths");
}

TEST(SessionTotals, AnalysisLinesAndTranLines) {
  EXPECT_EQ(ct::count_analyses(one_analysis_log), 1u);
  EXPECT_EQ(ct::count_analyses("Doing analysis at TEMP = 25\r\nNote: no\nDoing analysis at TEMP = 25\n"), 2u);
  EXPECT_EQ(ct::count_analyses("Circuit: * Doing analysis at TEMP\n"), 0u);
  EXPECT_TRUE(ct::deck_runs_tran(tran_deck));
  EXPECT_TRUE(ct::deck_runs_tran("* deck\n.TRAN 1p 1n\n"));
  EXPECT_FALSE(
      ct::deck_runs_tran("* tran deck\n.control\n  meas tran d find v(y) at=1n\n  let tran_stop_s = 1\n.endc\n"));
}

// ---------------------------------------------------------------------------
// Failures
// ---------------------------------------------------------------------------

TEST(SessionTotals, MissingLogFails) {
  expect_error([] { ct::read_session_totals(case_root("missing_log")); },
               "sky130_fd_sc_hd__inv_1/load_delay_A_Y holds deck.sp but no ngspice.log");
}

TEST(SessionTotals, MissingSecondsFileFails) {
  expect_error([] { ct::read_session_totals(case_root("missing_seconds")); },
               "sky130_fd_sc_hd__inv_1/load_delay_A_Y holds deck.sp but no session_seconds");
}

TEST(SessionTotals, GarbledSecondsFails) {
  expect_error([] { ct::read_session_totals(case_root("garbled_seconds")); },
               "load_delay_A_Y/session_seconds: '7.0 s' is not one number of seconds");
}

TEST(SessionTotals, NegativeSecondsFails) {
  expect_error([] { ct::read_session_totals(case_root("negative_seconds")); },
               "load_delay_A_Y/session_seconds: session seconds -7.000 is negative");
}

TEST(SessionTotals, SecondsFileHoldsOneNumber) {
  const fs::path folder = scratch("seconds");
  auto seconds_of = [&folder](const std::string& text) {
    return ct::read_session_seconds(ct::test::write_text(folder, "session_seconds", text));
  };
  EXPECT_DOUBLE_EQ(seconds_of("12.345\n"), 12.345);
  EXPECT_DOUBLE_EQ(seconds_of("0"), 0.0);
  for (const char* bad : {"", "\n", "1 2\n", "nan\n", "inf\n", "12,5\n", "seconds\n"})
    expect_error([&] { seconds_of(bad); }, "is not one number of seconds");
  expect_error([&] { seconds_of("-0.001\n"); }, "is negative");
  expect_error([] { ct::read_session_seconds("/no/such/session_seconds"); }, "cannot read session seconds file");
}

TEST(SessionTotals, EmptyOrMissingRootFails) {
  const fs::path root = scratch("empty_root");
  fs::create_directories(root / "rc" / "tt_025C_1v80" / "sky130_fd_sc_hd__inv_1");
  expect_error([&] { ct::read_session_totals(root.string()); }, "holds no session");
  expect_error([&] { ct::read_session_totals((root / "no_such_run").string()); }, "does not exist");
}

TEST(SessionTotals, TranDeckWithoutAnalysisFails) {
  expect_error([] { ct::read_session_totals(case_root("no_analysis")); },
               "load_delay_A_Y: deck.sp runs tran but ngspice.log holds no 'Doing analysis at TEMP' line");

  // A deck with no transient may run no analysis
  const fs::path root = scratch("no_tran");
  write_session(root, "sky130_fd_sc_hd__inv_1", "echo_only", "* deck\n.control\n  echo CT a=1\n.endc\n.end\n",
                "CT a=1\n", "0.5\n");
  EXPECT_EQ(ct::read_session_totals(root.string()).total.transients, 0u);
}

TEST(SessionTotals, FolderOffTheLayoutsFails) {
  const fs::path root = scratch("off_layout");
  const fs::path folder = root / "rc" / "loose_session";
  fs::create_directories(folder);
  ct::test::write_text(folder, "deck.sp", tran_deck);
  ct::test::write_text(folder, "ngspice.log", one_analysis_log);
  ct::test::write_text(folder, ct::session_seconds_file, "1.0\n");
  expect_error([&] { ct::read_session_totals(root.string()); }, "loose_session holds deck.sp but fits neither");
}

// ---------------------------------------------------------------------------
// Table
// ---------------------------------------------------------------------------

// Column widths follow the widest entry, whether it comes first or last
TEST(SessionTotals, ColumnsAlignWithTheWidestEntryFirstOrLast) {
  ct::SessionGroup wide{"cells", "rc_all", "ss_n40C_1v40", "sky130_fd_sc_hd__a2111oi_4", {3, 120, 12345.6}};
  ct::SessionGroup narrow{"cells", "c", "tt_025C_1v80", "sky130_fd_sc_hd__inv_1", {1, 2, 0.5}};
  for (int order = 0; order < 2; ++order) {
    ct::SessionTotals totals;
    totals.groups = {wide, narrow};
    if (order == 1) std::swap(totals.groups.front(), totals.groups.back());
    totals.total = {4, 122, 12346.1};
    const std::string text = ct::text_session_totals("build/run", totals);
    const std::vector<std::size_t> lengths = table_line_lengths(text);
    ASSERT_EQ(lengths.size(), 4u) << text;
    for (std::size_t length : lengths) EXPECT_EQ(length, lengths.front()) << "order " << order << "\n" << text;
    EXPECT_NE(text.find("sky130_fd_sc_hd__inv_1      "), std::string::npos) << text;
  }
}

// ---------------------------------------------------------------------------
// Runner and subcommand
// ---------------------------------------------------------------------------

// A session that ran ngspice leaves its seconds; a cache hit leaves no folder
TEST(SessionTotals, RunnerWritesSecondsAndCacheHitLeavesNoFolder) {
  const fs::path root = scratch("runner");
  ct::Cache cache((root / "cache").string(), "ngspice", false, root.string());
  ct::Session session;
  session.name = "session_good";
  session.run_folder = (root / "run" / "rc" / "tt_025C_1v80" / "ct_rc" / "session_good").string();
  session.deck_text = ct::test::read_text(CT_SOURCE_DIR "/tests/cases/spice/session_good.sp");
  session.expected_keys = {"load_pf", "delay_ns"};
  session.expected_lines = 2;
  const auto first = ct::run_sessions({session}, {"ngspice", 1}, &cache);
  ASSERT_TRUE(first[0].ok) << first[0].failure;

  const ct::SessionTotals totals = ct::read_session_totals((root / "run").string());
  EXPECT_EQ(totals.total.sessions, 1u);
  EXPECT_EQ(totals.total.transients, 2u);  // one tran a load
  EXPECT_GT(totals.total.session_seconds, 0.0);
  EXPECT_LE(totals.total.session_seconds, first[0].seconds + 0.001);

  session.run_folder = (root / "again" / "rc" / "tt_025C_1v80" / "ct_rc" / "session_good").string();
  const auto second = ct::run_sessions({session}, {"ngspice", 1}, &cache);
  ASSERT_TRUE(second[0].ok) << second[0].failure;
  EXPECT_TRUE(second[0].from_cache);
  EXPECT_FALSE(fs::exists(root / "again"));
}

TEST(SessionTotals, SubcommandPrintsTheTableAndFailsOnAnEmptyRoot) {
  CLI::App app{"celltiming"};
  ct::add_sessions_subcommand(app);
  testing::internal::CaptureStdout();
  app.parse("sessions --run " + case_root("two_kinds"), false);
  const std::string printed = testing::internal::GetCapturedStdout();
  EXPECT_NE(printed.find("sky130_fd_sc_hd__inv_1"), std::string::npos) << printed;
  EXPECT_NE(printed.find("108.0"), std::string::npos) << printed;

  const fs::path root = scratch("subcommand");
  CLI::App empty_app{"celltiming"};
  ct::add_sessions_subcommand(empty_app);
  expect_error([&] { empty_app.parse("sessions --run " + root.string(), false); }, "holds no session");
}

// `celltiming measure` runs one session without the runner: its folder is
// counted the same way
TEST(SessionTotals, LoneSessionWritesItsSeconds) {
  const fs::path root = scratch("lone");
  ct::Session session;
  session.name = "session_good";
  session.run_folder = (root / "rc" / "tt_025C_1v80" / "ct_rc" / "measure_session_good").string();
  session.deck_text = ct::test::read_text(CT_SOURCE_DIR "/tests/cases/spice/session_good.sp");
  session.expected_keys = {"load_pf", "delay_ns"};
  session.expected_lines = 2;
  const ct::SessionResult result = ct::run_session(session, "ngspice");
  ASSERT_TRUE(result.ok) << result.failure;
  EXPECT_TRUE(fs::exists(fs::path(session.run_folder) / "session_seconds"));
  EXPECT_EQ(ct::read_session_totals(root.string()).total.sessions, 1u);
}
