// ---------------------------------------------------------------------------
// histogram_test.cpp - error histograms, reference CSV and the subcommand
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <sstream>

#include <CLI/CLI.hpp>

#include "db/database.h"
#include "report/histogram.h"
#include "report/histogram_command.h"
#include "test_support.h"

namespace {

std::string case_path(const std::string& name) {
  return std::string(CT_SOURCE_DIR) + "/tests/cases/histogram/" + name;
}

// Count of `column` in the row of the text table that starts with `label`
std::size_t table_count(const std::string& text, const std::string& label, const std::string& column) {
  std::istringstream lines(text);
  std::string line;
  std::getline(lines, line);  // title
  std::getline(lines, line);
  std::vector<std::string> names = ct::split_words(line.substr(std::string("error bin").size()));
  while (std::getline(lines, line)) {
    if (line.rfind(label, 0) != 0) continue;
    const std::vector<std::string> counts = ct::split_words(line.substr(label.size()));
    for (std::size_t index = 0; index < names.size() && index < counts.size(); ++index)
      if (names[index] == column) return std::stoul(counts[index]);
  }
  ADD_FAILURE() << "no count of " << column << " in row " << label << ":\n" << text;
  return 0;
}

// Runs `celltiming histogram ARGUMENTS` through the subcommand as main builds it
void run_subcommand(const std::string& arguments) {
  CLI::App app{"celltiming"};
  ct::add_histogram_subcommand(app);
  app.parse("histogram " + arguments, false);
}

}  // namespace

// ---------------------------------------------------------------------------
// Binning
// ---------------------------------------------------------------------------

TEST(HistogramBinning, InnerEdgeGoesToTheBinItOpens) {
  const ct::Histogram histogram = ct::bin_values({-5.0, 0.0, 5.0}, ct::default_error_edges_pct);
  ASSERT_EQ(histogram.counts.size(), 12u);
  EXPECT_EQ(histogram.counts[4], 0u);  // [-10, -5)
  EXPECT_EQ(histogram.counts[5], 1u);  // [-5, 0)
  EXPECT_EQ(histogram.counts[6], 1u);  // [0, 5)
  EXPECT_EQ(histogram.counts[7], 1u);  // [5, 10)
  EXPECT_EQ(histogram.below + histogram.above, 0u);
  EXPECT_EQ(histogram.total(), 3u);
}

TEST(HistogramBinning, LastEdgeIsAboveAndJustUnderFirstIsBelow) {
  const double under_first = std::nextafter(-30.0, -100.0);
  const ct::Histogram histogram = ct::bin_values({30.0, under_first, -30.0}, ct::default_error_edges_pct);
  EXPECT_EQ(histogram.above, 1u);
  EXPECT_EQ(histogram.below, 1u);
  EXPECT_EQ(histogram.counts.front(), 1u);
  EXPECT_EQ(histogram.counts.back(), 0u);
  EXPECT_EQ(histogram.total(), 3u);
}

TEST(HistogramBinning, BadEdgesFail) {
  ct::test::expect_error([] { ct::bin_values({1.0}, {}); }, "0 edges");
  ct::test::expect_error([] { ct::bin_values({1.0}, {0.0}); }, "1 edges");
  ct::test::expect_error([] { ct::bin_values({1.0}, {0.0, 5.0, 5.0}); }, "not strictly increasing");
  ct::test::expect_error([] { ct::bin_values({1.0}, {0.0, 10.0, 5.0}); }, "not strictly increasing");
  ct::test::expect_error([] { ct::bin_values({1.0}, {0.0, std::nan("")}); }, "edge 1");
}

TEST(HistogramBinning, NonFiniteValueFails) {
  const double infinity = std::numeric_limits<double>::infinity();
  ct::test::expect_error([] { ct::bin_values({1.0, std::nan("")}, ct::default_error_edges_pct); }, "value 1");
  ct::test::expect_error([&] { ct::bin_values({infinity}, ct::default_error_edges_pct); }, "value 0");
  ct::test::expect_error([&] { ct::bin_values({-infinity}, ct::default_error_edges_pct); }, "value 0");
}

// ---------------------------------------------------------------------------
// Text
// ---------------------------------------------------------------------------

TEST(HistogramText, UnequalCountsStayInTheirColumnsInEitherOrder) {
  const ct::Histogram rc = ct::bin_values({1.0, 2.0, 3.0, -12.0, 40.0}, ct::default_error_edges_pct);
  const ct::Histogram plain = ct::bin_values({4.0, -31.0, -32.0}, ct::default_error_edges_pct);
  const ct::HistogramColumns rc_first = {{"ci_rc", rc}, {"ci_plain", plain}};
  const ct::HistogramColumns plain_first = {{"ci_plain", plain}, {"ci_rc", rc}};
  for (const ct::HistogramColumns& columns : {rc_first, plain_first}) {
    const std::string text = ct::text_histograms("tt_025C_1v80", columns);
    EXPECT_EQ(text.rfind("tt_025C_1v80\n", 0), 0u) << text;
    EXPECT_EQ(table_count(text, "[0, 5)", "ci_rc"), 3u);
    EXPECT_EQ(table_count(text, "[0, 5)", "ci_plain"), 1u);
    EXPECT_EQ(table_count(text, "[-15, -10)", "ci_rc"), 1u);
    EXPECT_EQ(table_count(text, "[-15, -10)", "ci_plain"), 0u);
    EXPECT_EQ(table_count(text, "below (< -30)", "ci_rc"), 0u);
    EXPECT_EQ(table_count(text, "below (< -30)", "ci_plain"), 2u);
    EXPECT_EQ(table_count(text, "above (>= 30)", "ci_rc"), 1u);
    EXPECT_EQ(table_count(text, "above (>= 30)", "ci_plain"), 0u);
    EXPECT_EQ(table_count(text, "total", "ci_rc"), 5u);
    EXPECT_EQ(table_count(text, "total", "ci_plain"), 3u);
  }
}

TEST(HistogramText, DifferingEdgesFail) {
  const ct::Histogram wide = ct::bin_values({1.0}, ct::default_error_edges_pct);
  const ct::Histogram narrow = ct::bin_values({1.0}, {-10, -5, 0, 5, 10});
  ct::test::expect_error([&] { ct::text_histograms("edges", {{"wide", wide}, {"narrow", narrow}}); },
                         "column 'narrow' has other edges than column 'wide'");
}

// ---------------------------------------------------------------------------
// Reference CSV
// ---------------------------------------------------------------------------

TEST(HistogramReader, GoodFileGivesSignedErrors) {
  const std::vector<double> errors_pct = ct::read_reference_errors_pct(case_path("good.csv"));
  ASSERT_EQ(errors_pct.size(), 4u);
  EXPECT_NEAR(errors_pct[0], 10.0, 1e-12);              // own 110, kit 100
  EXPECT_NEAR(errors_pct[1], -10.0, 1e-12);             // own 90, kit 100
  EXPECT_NEAR(errors_pct[2], 18.80127012612306, 1e-9);  // own 30.7169, kit 25.8557
  EXPECT_NEAR(errors_pct[3], -20.0, 1e-12);             // own 20, kit 25
}

TEST(HistogramPathReader, GoodFileGivesSignedErrorsFromBothDelays) {
  const std::vector<double> errors_pct = ct::read_path_errors_pct(case_path("paths_good.csv"));
  ASSERT_EQ(errors_pct.size(), 2u);
  EXPECT_NEAR(errors_pct[0], 10.0, 1e-9);  // sta 0.55, ngspice 0.5
  EXPECT_NEAR(errors_pct[1], -5.0, 1e-9);  // sta 0.38, ngspice 0.4
}

TEST(HistogramPathReader, BadFilesFail) {
  const auto fails = [](const std::string& name, const std::string& expected) {
    const std::string path = case_path(name);
    ct::test::expect_error([&] { ct::read_path_errors_pct(path); }, path + expected);
  };
  ct::test::expect_error([] { ct::read_path_errors_pct(case_path("no_such_paths.csv")); }, "cannot read path CSV");
  fails("paths_wrong_header.csv", ":1: header");
  fails("paths_spice_zero.csv", ":2: spice_ns is not positive");
  fails("paths_garbled.csv", ":2: sta_ns 'O.55' is not a number");
  fails("paths_header_only.csv", ":2: no rows after the header");
  fails("empty.csv", ":1: empty file");
}

TEST(HistogramReader, BadFilesFailNamingFileAndLine) {
  const auto fails = [](const std::string& name, const std::string& expected) {
    const std::string path = case_path(name);
    ct::test::expect_error([&] { ct::read_reference_errors_pct(path); }, path + expected);
  };
  ct::test::expect_error([] { ct::read_reference_errors_pct(case_path("no_such_file.csv")); },
                         "cannot read reference CSV " + case_path("no_such_file.csv"));
  fails("wrong_header.csv", ":1: header 'cell,arc,timing_type,table,index,own_ps,ref_ps'");
  fails("short_row.csv", ":3: 6 fields, expected 7");
  fails("garbled_number.csv", ":3: own_ps '9O.5' is not a number");
  fails("kit_zero.csv", ":3: kit_ps is 0");
  fails("header_only.csv", ":2: no rows after the header");
  fails("empty.csv", ":1: empty file");
}

// ---------------------------------------------------------------------------
// PNG
// ---------------------------------------------------------------------------

// gnuplot must be installed: a missing one fails this test
TEST(HistogramPlot, GnuplotWritesNonEmptyPng) {
  const ct::test::fs::path folder = ct::test::scratch("plot");
  const ct::Histogram rc = ct::bin_values({1.0, 2.0, -7.0, 35.0}, ct::default_error_edges_pct);
  const ct::Histogram plain = ct::bin_values({-3.0, -31.0}, ct::default_error_edges_pct);
  const std::string png_path = (folder / "tt_025C_1v80.png").string();
  ct::plot_histograms_png("tt_025C_1v80 it's sky130_fd_sc_hd", {{"ci_rc", rc}, {"ci_plain", plain}}, png_path);
  ASSERT_TRUE(ct::test::fs::exists(png_path));
  EXPECT_GT(ct::test::fs::file_size(png_path), 0u);
  EXPECT_TRUE(ct::test::fs::exists(folder / "tt_025C_1v80.dat"));
  EXPECT_TRUE(ct::test::fs::exists(folder / "tt_025C_1v80.gp"));
}

// ---------------------------------------------------------------------------
// Subcommand
// ---------------------------------------------------------------------------

TEST(HistogramCommand, WritesTableOfEveryCsv) {
  const ct::test::fs::path folder = ct::test::scratch("command");
  const std::string output_path = (folder / "histogram.txt").string();
  run_subcommand("--title tt --csv rc=" + case_path("good.csv") + " --csv plain=" + case_path("good.csv") +
                 " -o " + output_path);
  const std::string text = ct::test::read_text(output_path);
  EXPECT_EQ(table_count(text, "[10, 15)", "rc"), 1u);
  EXPECT_EQ(table_count(text, "[-10, -5)", "plain"), 1u);
  EXPECT_EQ(table_count(text, "total", "plain"), 4u);
}

TEST(HistogramCommand, RepeatedOrMalformedCsvFails) {
  const ct::test::fs::path folder = ct::test::scratch("command");
  const std::string output = " -o " + (folder / "histogram.txt").string();
  const std::string good = case_path("good.csv");
  ct::test::expect_error([&] { run_subcommand("--title tt --csv rc=" + good + " --csv rc=" + good + output); },
                         "'rc' is given twice");
  ct::test::expect_error([&] { run_subcommand("--title tt --csv " + good + output); }, "want NAME=PATH");
  ct::test::expect_error([&] { run_subcommand("--title tt --csv =" + good + output); }, "want NAME=PATH");
  ct::test::expect_error([&] { run_subcommand("--title tt --csv rc=" + output); }, "want NAME=PATH");
  EXPECT_FALSE(ct::test::fs::exists(folder / "histogram.txt"));
}

// Unseen errors from cell databases: each pin pair's last unseen round only
namespace {

ct::UnseenCheck unseen_check(const std::string& related, double table_ns, double direct_ns, int round) {
  ct::UnseenCheck check;
  check.point = {related, "Y", "", "cell_rise", 0.07, 0.01, table_ns, direct_ns, 0.005, round};
  if (related == "A0") check.point.allowed_ns = 0;
  return check;
}

}  // namespace

TEST(HistogramUnseen, LastRoundOfEachPairIsBinned) {
  const ct::test::fs::path folder = ct::test::scratch("unseen_db");
  ct::CellRecord record = ct::read_database(CT_SOURCE_DIR "/tests/cases/db/missed_valid.json");
  record.missed = false;
  record.miss_check.clear();
  // A1 was drawn again in round 1: its round-0 error of 4 bounds is not
  // binned. The bound is 5 ps, and a delay of -3 ps bins as well as any.
  record.unseen = {unseen_check("A1", 0.120, 0.100, 0), unseen_check("A1", 0.1025, 0.100, 1),
                   unseen_check("A1", 0.0975, 0.100, 1), unseen_check("B1", -0.0025, -0.003, 0)};
  ct::write_database(record, (folder / "cell.json").string());
  const std::vector<double> errors = ct::read_unseen_errors_share(folder.string());
  ASSERT_EQ(errors.size(), 3u);
  EXPECT_NEAR(errors[0], 0.5, 1e-9);
  EXPECT_NEAR(errors[1], -0.5, 1e-9);
  EXPECT_NEAR(errors[2], 0.1, 1e-9);

  const std::string output_path = (folder / "unseen.txt").string();
  run_subcommand("--title unseen --unseen rc=" + folder.string() + " -o " + output_path);
  const std::string text = ct::test::read_text(output_path);
  EXPECT_EQ(table_count(text, "[0.4, 0.6)", "rc"), 1u);
  EXPECT_EQ(table_count(text, "[-0.6, -0.4)", "rc"), 1u);
  EXPECT_EQ(table_count(text, "[0, 0.2)", "rc"), 1u);
}

TEST(HistogramUnseen, MissingOrEmptyInputsFail) {
  const ct::test::fs::path folder = ct::test::scratch("unseen_empty");
  ct::test::expect_error([&] { ct::read_unseen_errors_share(folder.string()); }, "no cell database");
  ct::test::expect_error([&] { ct::read_unseen_errors_share((folder / "absent").string()); }, "cannot read");
  ct::CellRecord record = ct::read_database(CT_SOURCE_DIR "/tests/cases/db/missed_valid.json");
  ct::write_database(record, (folder / "cell.json").string());
  ct::test::expect_error([&] { ct::read_unseen_errors_share(folder.string()); }, "no unseen check");
  record.unseen = {unseen_check("A0", 0.1, 0.1, 0)};
  ct::write_database(record, (folder / "cell.json").string());
  ct::test::expect_error([&] { ct::read_unseen_errors_share(folder.string()); }, "allowed_ns 0");
  const std::string output = " -o " + (folder / "histogram.txt").string();
  ct::test::expect_error([&] { run_subcommand("--title t" + output); }, "one of --csv, --unseen, --paths, --constraint-direct or --constraint-kit");
  ct::test::expect_error(
      [&] { run_subcommand("--title t --csv rc=" + case_path("good.csv") + " --unseen rc=" + folder.string() + output); },
      "one of --csv, --unseen, --paths, --constraint-direct or --constraint-kit");
}

// Constraint errors in ps: the tables at their judging pairs, and the
// entries that the kit's table also holds, from tests/cases/db/constraint_tables.json
// (judging table 89.488 ps against 86.914 ps; entries 74.219 against 60.594
// and 140.625 against 132.1 ps)
TEST(HistogramConstraint, ErrorsAgainstDirectSearchesAndTheKit) {
  const ct::test::fs::path folder = ct::test::scratch("constraint_histogram");
  const ct::CellRecord record = ct::read_database(CT_SOURCE_DIR "/tests/cases/db/constraint_tables.json");
  ct::write_database(record, (folder / "flop.json").string());
  ct::write_database(ct::read_database(CT_SOURCE_DIR "/tests/cases/db/missed_valid.json"),
                     (folder / "gate.json").string());
  const std::vector<double> direct_ps = ct::read_constraint_direct_errors_ps(folder.string());
  ASSERT_EQ(direct_ps.size(), 1u);
  EXPECT_NEAR(direct_ps[0], 89.48828076192211 - 86.9140625, 1e-9);
  const std::vector<double> kit_ps = ct::read_constraint_kit_errors_ps(folder.string());
  ASSERT_EQ(kit_ps.size(), 2u);
  EXPECT_NEAR(kit_ps[0], 74.21875 - 60.5937, 1e-9);
  EXPECT_NEAR(kit_ps[1], 140.625 - 132.1, 1e-9);
}

TEST(HistogramConstraint, MissingOrEmptyInputsFail) {
  const ct::test::fs::path folder = ct::test::scratch("constraint_histogram_empty");
  ct::test::expect_error([&] { ct::read_constraint_direct_errors_ps(folder.string()); }, "no cell database");
  ct::test::expect_error([&] { ct::read_constraint_kit_errors_ps((folder / "absent").string()); }, "cannot read");
  ct::write_database(ct::read_database(CT_SOURCE_DIR "/tests/cases/db/missed_valid.json"),
                     (folder / "gate.json").string());
  ct::test::expect_error([&] { ct::read_constraint_direct_errors_ps(folder.string()); },
                         "no constraint table with judging pairs");
  ct::test::expect_error([&] { ct::read_constraint_kit_errors_ps(folder.string()); },
                         "no constraint table entry with a kit value");
  std::ofstream((folder / "garbled.json").string()) << "{";
  ct::test::expect_error([&] { ct::read_constraint_direct_errors_ps(folder.string()); }, "garbled.json");
}
