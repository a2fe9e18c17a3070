// ---------------------------------------------------------------------------
// kit_median_test.cpp - each cell's median error against the kit's tables
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

#include <fmt/format.h>

#include "core/command.h"
#include "core/types.h"
#include "report/kit_median.h"
#include "report/reference_csv.h"
#include "test_support.h"

namespace fs = std::filesystem;

namespace {

const char* const header = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";

// One cell_rise row of `cell` whose error against a kit value of 100 ps is
// error_pct
std::string row(const std::string& cell, double error_pct, const std::string& table = "cell_rise") {
  return fmt::format("{},A-Y,combinational,{},0 0,{},100\n", cell, table, 100 + error_pct);
}

// Three rows whose median error is median_pct (the others lie 1 and 2
// points either side)
std::string cell_rows(const std::string& cell, double median_pct) {
  return row(cell, median_pct - 1) + row(cell, median_pct) + row(cell, -(median_pct + 2));
}

// A scratch project: signoff/NAME.toml, its libraries and the reference
// CSVs of a signoff run, judged with the project's corners.toml and kit
class KitMedianCheck : public ct::test::FolderTest {
 protected:
  // Configuration with one corner; netlist "" for plain
  void write_configuration(const std::string& corner, bool with_lib, const std::string& netlist,
                           const std::string& extra = "") {
    fs::create_directories(folder / "signoff");
    std::string text = extra + "kind = \"models\"\nkit = \"sky130hd\"\n\n[[corner]]\nname = \"" + corner + "\"\n";
    if (with_lib) text += "lib = [\"build/lib/made/" + corner + ".lib\"]\n";
    text += "\n[library]\ncells = [\"cell_a\", \"cell_b\"]\n";
    if (!netlist.empty()) text += "netlist = \"" + netlist + "\"\n";
    netlists = netlist.empty() ? "plain" : "extracted";
    write_text("signoff/made.toml", text);
  }

  void write_library(const std::string& corner, const std::vector<std::string>& cells) {
    fs::create_directories(folder / "build/lib/made");
    std::string text = "library (made) {\n";
    for (const std::string& cell : cells) text += "  cell (" + cell + ") {\n    area : 1;\n  }\n";
    write_text("build/lib/made/" + corner + ".lib", text + "}\n");
  }

  // The reference CSV and the report.json of a run that judged the corner's
  // netlists as `judged_as`
  std::string write_csv(const std::string& corner, const std::string& text, const std::string& judged_as = "") {
    fs::create_directories(folder / "build/signoff/made/models");
    write_report(corner, judged_as.empty() ? netlists : judged_as);
    return write_text("build/signoff/made/models/reference." + corner + ".csv", text);
  }

  void write_report(const std::string& corner, const std::string& judged_as) {
    write_text("build/signoff/made/report.json",
               "{\"name\": \"made\", \"figures\": {\"kit_median_error_" + corner + "_" + judged_as + "_pct\": 4.2}}\n");
  }

  std::string netlists = "extracted";

  ct::KitMedianReport check() {
    ct::KitMedianRequest request;
    request.configuration_path = (folder / "signoff/made.toml").string();
    request.project_root = folder.string();
    request.corners_files = {CT_SOURCE_DIR "/corners.toml"};
    request.control_files = {CT_SOURCE_DIR "/spec/defaults.toml"};
    return ct::check_kit_medians(request);
  }

  // tt_025C_1v80 with cell_a and cell_b at the given medians
  ct::KitMedianReport check_two(const std::string& netlist, double a_pct, double b_pct) {
    write_configuration("tt_025C_1v80", true, netlist);
    write_library("tt_025C_1v80", {"cell_a", "cell_b"});
    write_csv("tt_025C_1v80", header + cell_rows("cell_a", a_pct) + cell_rows("cell_b", b_pct));
    return check();
  }
};

const std::string rc_netlist = "build/netlists/{cell}.rc.spice";

std::vector<bool> verdicts(const ct::KitMedianReport& report) {
  std::vector<bool> passes;
  for (const auto& verdict : report.corners.at(0).cells) passes.push_back(verdict.passes);
  return passes;
}

}  // namespace

// ---------------------------------------------------------------------------
// Median by hand
// ---------------------------------------------------------------------------

TEST(KitMedian, MedianOfOddAndEvenCounts) {
  EXPECT_DOUBLE_EQ(ct::median_of({30, 10, 20}), 20);
  EXPECT_DOUBLE_EQ(ct::median_of({40, 10, 30, 20}), 25);
  EXPECT_THROW(ct::median_of({}), ct::Error);
  EXPECT_THROW(ct::median_of({1, NAN, 3}), ct::Error);
}

// cell_a: |110 - 100| / 100, |70 - 100| / 100, |120 - 100| / 100 = 10, 30,
// 20%, median 20%. cell_b: |95 - 100| / 100 and |0.345 - 0.3| / 0.3 = 5 and
// 15%, median 10%. The constraint row is counted and left out.
TEST(KitMedian, HandComputedMediansPerCell) {
  const std::string csv = ct::test::write_text(ct::test::scratch("hand"), "reference.csv",
                                               std::string(header) +
                                                   "cell_a,A-Y,combinational,cell_rise,0 0,110,100\n"
                                                   "cell_b,A-Y,combinational,fall_transition,1 2,95,100\n"
                                                   "cell_a,A-Y,combinational,cell_fall,0 1,70,100\n"
                                                   "cell_a,B-Y,combinational,rise_transition,6 6,120,100\n"
                                                   "cell_b,B-Y,combinational,cell_fall,0 0,0.345,0.3\n"
                                                   "cell_b,D-CLK,setup_rising,rise_constraint,0 0,80,40\n");
  const std::vector<ct::CellKitMedian> medians = ct::cell_kit_medians(ct::read_reference_rows(csv));
  ASSERT_EQ(medians.size(), 2u);
  EXPECT_EQ(medians[0].cell, "cell_a");
  EXPECT_EQ(medians[0].entries, 3u);
  EXPECT_NEAR(medians[0].median_error_pct, 20, 1e-9);
  EXPECT_EQ(medians[1].cell, "cell_b");
  EXPECT_EQ(medians[1].entries, 2u);
  EXPECT_EQ(medians[1].constraint_entries, 1u);
  EXPECT_NEAR(medians[1].median_error_pct, 10, 1e-9);
}

TEST(KitMedian, UnknownTableOrZeroKitValueFails) {
  const fs::path folder = ct::test::scratch("bad_rows");
  const std::string unknown = ct::test::write_text(folder, "unknown.csv",
                                                   std::string(header) + row("cell_a", 5) + row("cell_a", 5, "power"));
  ct::test::expect_error([&] { ct::cell_kit_medians(ct::read_reference_rows(unknown)); },
                         "unknown.csv:3: table 'power' is neither a delay, a slew nor a constraint");
  const std::string zero = ct::test::write_text(folder, "zero.csv",
                                                std::string(header) + "cell_a,A-Y,combinational,cell_rise,0 0,3,0\n");
  ct::test::expect_error([&] { ct::cell_kit_medians(ct::read_reference_rows(zero)); }, "zero.csv:2: kit_ps is 0");
  const std::string constraints_only =
      ct::test::write_text(folder, "constraints.csv", std::string(header) + row("cell_a", 5, "fall_constraint"));
  ct::test::expect_error([&] { ct::cell_kit_medians(ct::read_reference_rows(constraints_only)); },
                         "cell_a has constraint rows only");
}

// ---------------------------------------------------------------------------
// Bounds of the two kinds of netlist
// ---------------------------------------------------------------------------

TEST_F(KitMedianCheck, PlainBoundJustInsideAndJustPast) {
  const ct::KitMedianReport report = check_two("", 24.99, 25.01);
  EXPECT_EQ(report.netlists, "plain");
  EXPECT_DOUBLE_EQ(report.bound_pct, 25);
  EXPECT_EQ(verdicts(report), (std::vector<bool>{true, false}));
  EXPECT_FALSE(report.passes());
  EXPECT_NE(report.text().find("made:liberty:cell_b/tt_025C_1v80/present  kit median 25.01% past the 25% bound"),
            std::string::npos)
      << report.text();
  EXPECT_EQ(report.text().find("made:liberty:cell_a/"), std::string::npos) << report.text();
}

TEST_F(KitMedianCheck, ExtractedBoundJustInsideAndJustPast) {
  const ct::KitMedianReport report = check_two(rc_netlist, 9.99, 10.01);
  EXPECT_EQ(report.netlists, "extracted");
  EXPECT_DOUBLE_EQ(report.bound_pct, 10);
  EXPECT_EQ(verdicts(report), (std::vector<bool>{true, false}));
  EXPECT_FALSE(report.passes());
}

TEST_F(KitMedianCheck, ExtractedCellsThatPassPlainBoundStillMiss) {
  EXPECT_FALSE(check_two(rc_netlist, 12, 3).passes());
  EXPECT_TRUE(check_two("", 12, 3).passes());
}

TEST_F(KitMedianCheck, UnequalMediansMissInEitherOrder) {
  EXPECT_EQ(verdicts(check_two(rc_netlist, 4, 11)), (std::vector<bool>{true, false}));
  EXPECT_EQ(verdicts(check_two(rc_netlist, 11, 4)), (std::vector<bool>{false, true}));
  EXPECT_TRUE(check_two(rc_netlist, 4, 9).passes());
  EXPECT_TRUE(check_two(rc_netlist, 9, 4).passes());
}

TEST_F(KitMedianCheck, LimitsTightenTheBound) {
  write_configuration("tt_025C_1v80", true, rc_netlist, "[limits]\nreference_extracted_pct = 8\n\n");
  write_library("tt_025C_1v80", {"cell_a", "cell_b"});
  write_csv("tt_025C_1v80", header + cell_rows("cell_a", 7.99) + cell_rows("cell_b", 8.01));
  const ct::KitMedianReport report = check();
  EXPECT_DOUBLE_EQ(report.bound_pct, 8);
  EXPECT_EQ(verdicts(report), (std::vector<bool>{true, false}));
}

// ---------------------------------------------------------------------------
// Inputs that must fail
// ---------------------------------------------------------------------------

TEST_F(KitMedianCheck, BoundOfZeroOrNoCornerFails) {
  write_configuration("tt_025C_1v80", true, rc_netlist, "[limits]\nreference_extracted_pct = 0\n\n");
  write_library("tt_025C_1v80", {"cell_a", "cell_b"});
  write_csv("tt_025C_1v80", header + cell_rows("cell_a", 0) + cell_rows("cell_b", 0));
  ct::test::expect_error([&] { check(); }, "kit median bound of 0%");
  write_text("signoff/made.toml", "[library]\ncells = [\"cell_a\"]\n");
  ct::test::expect_error([&] { check(); }, "has no [[corner]]");
}

TEST_F(KitMedianCheck, CsvMissingAtAShippedCornerFails) {
  write_configuration("tt_025C_1v80", true, rc_netlist);
  write_library("tt_025C_1v80", {"cell_a", "cell_b"});
  ct::test::expect_error([&] { check(); }, "no reference CSV");
}

TEST_F(KitMedianCheck, EmptyHeaderOnlyOrGarbledCsvFails) {
  write_configuration("tt_025C_1v80", true, rc_netlist);
  write_library("tt_025C_1v80", {"cell_a", "cell_b"});
  const std::string rows = cell_rows("cell_a", 5) + cell_rows("cell_b", 5);
  for (const auto& [text, expected] :
       std::vector<std::pair<std::string, std::string>>{
           {"", "empty file"},
           {header, "no rows after the header"},
           {header + rows + "cell_b,A-Y,combinational,cell_rise,0 0,1O5,100\n", "own_ps '1O5' is not a number"},
           {header + rows + "cell_b,A-Y,combinational,cell_rise,105,100\n", "6 fields, expected 7"},
           {header + rows + "\n", "1 fields, expected 7"},
           {header + rows + ",A-Y,combinational,cell_rise,0 0,105,100\n", "the cell field is empty"},
           {header + rows + "cell_b,A-Y,combinational,,0 0,105,100\n", "the table field is empty"},
           {"cell,arc,timing_type,table,index,own_ps,ref_ps\n" + rows, "expected 'cell,arc"}}) {
    write_csv("tt_025C_1v80", text);
    ct::test::expect_error([&] { check(); }, expected);
  }
}

TEST_F(KitMedianCheck, ReportOfAnotherKindMissingOrGarbledFails) {
  write_configuration("tt_025C_1v80", true, rc_netlist);
  write_library("tt_025C_1v80", {"cell_a", "cell_b"});
  const std::string rows = header + cell_rows("cell_a", 5) + cell_rows("cell_b", 5);
  write_csv("tt_025C_1v80", rows, "plain");
  ct::test::expect_error([&] { check(); }, "signoff judged the extracted netlists of made at tt_025C_1v80 as plain");
  write_configuration("tt_025C_1v80", true, "");
  write_csv("tt_025C_1v80", rows, "extracted");
  ct::test::expect_error([&] { check(); }, "signoff judged the plain netlists of made at tt_025C_1v80 as extracted");
  write_csv("tt_025C_1v80", rows, "plain");
  EXPECT_TRUE(check().passes());

  write_text("build/signoff/made/report.json", "{\"figures\": {}}\n");
  ct::test::expect_error([&] { check(); }, "gives 0 kit medians at tt_025C_1v80");
  write_text("build/signoff/made/report.json", "{\"figures\": {\"kit_median_error_tt_025C_1v80_plain_pct\": 1, "
                                               "\"kit_median_error_tt_025C_1v80_extracted_pct\": 1}}\n");
  ct::test::expect_error([&] { check(); }, "gives 2 kit medians at tt_025C_1v80");
  write_text("build/signoff/made/report.json", "{\"figures\": ");
  ct::test::expect_error([&] { check(); }, "does not read");
  fs::remove(folder / "build/signoff/made/report.json");
  ct::test::expect_error([&] { check(); }, "cannot read signoff report");
}

TEST_F(KitMedianCheck, CsvCellThatTheLibraryLacksFails) {
  write_configuration("tt_025C_1v80", true, rc_netlist);
  write_library("tt_025C_1v80", {"cell_a", "cell_b"});
  write_csv("tt_025C_1v80", header + cell_rows("cell_a", 5) + cell_rows("cell_b", 5) + cell_rows("cell_c", 5));
  ct::test::expect_error([&] { check(); }, "holds cell_c, which the library lacks");
}

TEST_F(KitMedianCheck, LibraryCellWithoutRowsFails) {
  write_configuration("tt_025C_1v80", true, rc_netlist);
  write_library("tt_025C_1v80", {"cell_a", "cell_b"});
  write_csv("tt_025C_1v80", header + cell_rows("cell_a", 5));
  ct::test::expect_error([&] { check(); }, "holds no delay or slew of cell_b");
}

TEST_F(KitMedianCheck, CsvAtACornerWithoutKitTablesFails) {
  write_configuration("ss_n40C_1v62", true, rc_netlist);
  write_library("ss_n40C_1v62", {"cell_a", "cell_b"});
  const ct::KitMedianReport report = check();
  EXPECT_FALSE(report.corners.at(0).judged);
  EXPECT_TRUE(report.passes());
  EXPECT_NE(report.text().find("ss_n40C_1v62: not judged, the kit ships no table at this corner"), std::string::npos)
      << report.text();
  write_csv("ss_n40C_1v62", header + cell_rows("cell_a", 5) + cell_rows("cell_b", 5));
  ct::test::expect_error([&] { check(); }, "the kit ships no table at this corner");
}

TEST_F(KitMedianCheck, CsvAtACornerLeftOutWholeFails) {
  write_configuration("tt_025C_1v80", false, rc_netlist);
  EXPECT_FALSE(check().corners.at(0).judged);
  write_csv("tt_025C_1v80", header + cell_rows("cell_a", 5) + cell_rows("cell_b", 5));
  ct::test::expect_error([&] { check(); }, "the corner's lib is dropped");
}

TEST_F(KitMedianCheck, CornerOutsideTheCornerSetOrLibraryMissingFails) {
  write_configuration("nokit_corner", true, rc_netlist);
  ct::test::expect_error([&] { check(); }, "corner nokit_corner is not in the corner set");
  write_configuration("tt_025C_1v80", true, rc_netlist);
  ct::test::expect_error([&] { check(); }, "names no file");
  write_library("tt_025C_1v80", {"cell_a", "cell_b"});
  write_text("signoff/made.toml", "[[corner]\nname = \"tt_025C_1v80\"\n");
  ct::test::expect_error([&] { check(); }, "signoff configuration");
  fs::remove(folder / "signoff/made.toml");
  ct::test::expect_error([&] { check(); }, "does not exist");
}

// ---------------------------------------------------------------------------
// The command, as make signoff runs it from the project's root
// ---------------------------------------------------------------------------

namespace {

ct::CommandResult run_kit_median(const fs::path& root) {
  return ct::run_command("cd " + ct::shell_quoted(root.string()) + " && " + ct::shell_quoted(CT_CELLTIMING) +
                         " kit-median --config signoff/made.toml --corners " +
                         ct::shell_quoted(CT_SOURCE_DIR "/corners.toml") + " " +
                         ct::shell_quoted(CT_SOURCE_DIR "/spec/defaults.toml"));
}

}  // namespace

TEST_F(KitMedianCheck, CommandExitsOneOnAMissAndNamesItsRow) {
  check_two(rc_netlist, 3.5, 10.01);
  ct::CommandResult run = run_kit_median(folder);
  EXPECT_EQ(run.exit_code, 1) << run.output;
  EXPECT_NE(run.output.find("made:liberty:cell_b/tt_025C_1v80/present  kit median 10.01% past the 10% bound"),
            std::string::npos)
      << run.output;
  EXPECT_NE(run.output.find("bound of extracted netlists (build/signoff/made/models/reference.tt_025C_1v80.csv)"),
            std::string::npos)
      << run.output;
  EXPECT_NE(run.output.find("celltiming: error: kit median"), std::string::npos) << run.output;

  check_two(rc_netlist, 3.5, 9.99);
  run = run_kit_median(folder);
  EXPECT_EQ(run.exit_code, 0) << run.output;
  EXPECT_NE(run.output.find("tt_025C_1v80 cell_b                          9.99%      3 entries  pass"), std::string::npos) << run.output;
}
