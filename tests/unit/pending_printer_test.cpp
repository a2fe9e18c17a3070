// ---------------------------------------------------------------------------
// pending_printer_test.cpp - pending list printer and its accuracy gates
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include <CLI/CLI.hpp>

#include "liberty/pending.h"
#include "liberty/pending_command.h"
#include "test_support.h"

namespace {

std::string case_path(const std::string& name) {
  return std::string(CT_SOURCE_DIR) + "/tests/cases/pending/" + name;
}

const std::string header = "# Unmet figures of the statement of work, one row each: KEY  reason.\n";

std::vector<std::string> gate_keys(const std::string& text) {
  std::vector<std::string> keys;
  for (const auto& row : ct::accuracy_gate_rows(ct::parse_pending(text, "rows"))) keys.push_back(row.key);
  return keys;
}

// Runs `celltiming pending ARGUMENTS` through the subcommand as main builds it
void run_subcommand(const std::string& arguments) {
  CLI::App app{"celltiming"};
  ct::add_pending_subcommand(app);
  app.parse("pending " + arguments, false);
}

using Keys = std::vector<std::string>;

}  // namespace

// ---------------------------------------------------------------------------
// Gate rows
// ---------------------------------------------------------------------------

TEST(PendingGateRows, SowKeyIsSplitAtColonsOnly) {
  const std::vector<ct::PendingRow> rows = ct::parse_pending("sow:check/timed_paths  not built\n", "rows");
  ASSERT_EQ(rows.size(), 1u);
  EXPECT_EQ(rows[0].name, "sow");
  EXPECT_EQ(rows[0].area, "check/timed_paths");
  EXPECT_EQ(rows[0].path, "");
  EXPECT_EQ(ct::accuracy_gate_rows(rows).size(), 1u);
}

TEST(PendingGateRows, EverySowGateItemIsAGate) {
  for (const std::string item :
       {"kit_median", "unseen_points", "held_out_points", "timed_paths", "constraints_direct"}) {
    const std::string key = "sow:check/" + item;
    EXPECT_EQ(gate_keys(key + "  not built\n"), Keys{key});
    EXPECT_EQ(gate_keys(key + "/chained  not built\n"), Keys{key + "/chained"});
    EXPECT_EQ(gate_keys(key + ":tt_025C_1v80  not built\n"), Keys{key + ":tt_025C_1v80"});
  }
}

TEST(PendingGateRows, ReferenceWithAndWithoutItemIsAGate) {
  EXPECT_EQ(gate_keys("ci_rc:reference  median off\n"), Keys{"ci_rc:reference"});
  EXPECT_EQ(gate_keys("ci_plain:reference:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80  median off\n"),
            Keys{"ci_plain:reference:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80"});
  EXPECT_EQ(gate_keys("*:reference  median off\n"), Keys{"*:reference"});
}

TEST(PendingGateRows, KeysJustPastAGateAreNoGates) {
  const std::string text =
      "sow:check/timed_path             one letter short\n"
      "sow:check/timed_paths_report     one word long\n"
      "sow:check                        no item\n"
      "sow:cell/timed_paths             other group\n"
      "sow:method/kit_median            other group\n"
      "ci_rc:check/timed_paths          not a sow row\n"
      "ci_rc:references                 other check\n"
      "ci_rc:liberty:reference          reference as the item\n"
      "ci_rc:reference_slew             other check\n"
      "sow:check/yosys_mapping          ordinary\n";
  EXPECT_EQ(ct::parse_pending(text, "rows").size(), 10u);
  EXPECT_EQ(gate_keys(text), Keys{});
}

TEST(PendingGateRows, ReasonTextIsNeverJudged) {
  EXPECT_EQ(gate_keys("sow:check/error_histograms  timed_paths, kit_median, unseen_points, reference\n"),
            Keys{});
}

TEST(PendingGateRows, EveryGateIsReturnedGateFirst) {
  const std::string text =
      "sow:check/timed_paths      gate\n"
      "sow:check/yosys_mapping    ordinary\n"
      "ci_rc:reference            gate\n"
      "sow:cell/sky130_fd_sc_hd__dfrtp_4  ordinary\n";
  const std::vector<ct::PendingRow> gates = ct::accuracy_gate_rows(ct::parse_pending(text, "rows"));
  ASSERT_EQ(gates.size(), 2u);
  EXPECT_EQ(gates[0].key, "sow:check/timed_paths");
  EXPECT_EQ(gates[0].line, 1);
  EXPECT_EQ(gates[1].key, "ci_rc:reference");
  EXPECT_EQ(gates[1].line, 3);
}

TEST(PendingGateRows, EveryGateIsReturnedGateLast) {
  const std::string text =
      "sow:cell/sky130_fd_sc_hd__dfrtp_4  ordinary\n"
      "ci_rc:reference            gate\n"
      "sow:check/yosys_mapping    ordinary\n"
      "sow:check/timed_paths      gate\n";
  const std::vector<ct::PendingRow> gates = ct::accuracy_gate_rows(ct::parse_pending(text, "rows"));
  ASSERT_EQ(gates.size(), 2u);
  EXPECT_EQ(gates[0].key, "ci_rc:reference");
  EXPECT_EQ(gates[0].line, 2);
  EXPECT_EQ(gates[1].key, "sow:check/timed_paths");
  EXPECT_EQ(gates[1].line, 4);
}

// ---------------------------------------------------------------------------
// Printer
// ---------------------------------------------------------------------------

TEST(PendingPrinter, OrdinaryListPrintsEveryRow) {
  const std::string path = case_path("ordinary");
  EXPECT_EQ(ct::print_pending(path),
            path + ": unmet figures of the statement of work\n"
                   "sow:cell/sky130_fd_sc_hd__dfrtp_4         not characterised yet: needs clock to Q and clear "
                   "arcs (step 4a)\n"
                   "sow:check/yosys_mapping                   Yosys mapping of a small design with the written "
                   "library not built (step 5)\n"
                   "ci_rc:liberty:sky130_fd_sc_hd__mux2_8/tt_025C_1v80/present   model misses the kit median, "
                   "left out of the written library\n"
                   "ci_plain:liberty:ss_100C_1v60/present     corner not characterised yet\n"
                   "sow:release/specify_sdf                   Verilog specify block and SDF read by OpenSTA, next "
                   "release (step 7)\n"
                   "5 rows\n");
}

TEST(PendingPrinter, HeaderOnlyListPasses) {
  const std::string path = case_path("header_only");
  EXPECT_EQ(ct::print_pending(path), path + ": unmet figures of the statement of work\n0 rows\n");
}

TEST(PendingPrinter, GateWordsInReasonsPass) {
  const std::string text = ct::print_pending(case_path("reason_mentions_gates"));
  EXPECT_NE(text.find("histograms of the timed paths"), std::string::npos) << text;
  EXPECT_NE(text.find("\n2 rows\n"), std::string::npos) << text;
}

TEST(PendingPrinter, ListWithTimedPathsFails) {
  const std::string path = case_path("list_with_timed_paths");
  ct::test::expect_error([&] { ct::print_pending(path); }, path + ":28: sow:check/timed_paths is an accuracy gate");
  ct::test::expect_error([&] { ct::print_pending(path); }, "An accuracy gate never stands on the pending list");
  ct::test::expect_error([&] { ct::print_pending(path); }, "NAME:liberty:CELL/CORNER/present row instead");
}

TEST(PendingPrinter, EveryGateOfTheListIsNamed) {
  const std::string path = case_path("list_with_two_gates");
  const std::string message = ct::test::failure_of([&] { ct::print_pending(path); });
  EXPECT_NE(message.find(path + ":26: sow:check/constraints_direct is an accuracy gate"), std::string::npos)
      << message;
  EXPECT_NE(message.find(path + ":29: sow:check/timed_paths is an accuracy gate"), std::string::npos) << message;
  EXPECT_NE(message.find("2 of 30 rows name an accuracy gate"), std::string::npos) << message;
}

TEST(PendingPrinter, KitMedianRowsFail) {
  const std::string whole = case_path("ci_rc_reference");
  ct::test::expect_error([&] { ct::print_pending(whole); }, whole + ":4: ci_rc:reference is an accuracy gate");
  const std::string item = case_path("ci_plain_reference_item");
  ct::test::expect_error(
      [&] { ct::print_pending(item); },
      item + ":3: ci_plain:reference:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80 is an accuracy gate");
}

TEST(PendingPrinter, EachSowGateItemFails) {
  for (const std::string item :
       {"kit_median", "unseen_points", "held_out_points", "timed_paths", "constraints_direct"}) {
    const std::string path = case_path("gate_" + item);
    ct::test::expect_error([&] { ct::print_pending(path); },
                           path + ":4: sow:check/" + item + " is an accuracy gate");
  }
}

TEST(PendingPrinter, EmptyFileFails) {
  ct::test::expect_error([] { ct::print_pending(case_path("empty")); }, "pending file is empty");
  ct::test::expect_error([] { ct::print_pending(case_path("whitespace_only")); }, "pending file is empty");
}

TEST(PendingPrinter, MissingFileFails) {
  ct::test::expect_error([] { ct::print_pending(case_path("no_such_file")); },
                         "cannot read pending file " + case_path("no_such_file"));
}

TEST(PendingPrinter, ListWithoutHeaderFails) {
  ct::test::expect_error([] { ct::print_pending(case_path("no_header")); },
                         case_path("no_header") + ":1: first line is not the \"# Unmet figures\" header");
  ct::test::expect_error([] { ct::print_pending(case_path("header_misspelt")); },
                         "first line is not the \"# Unmet figures\" header");
}

TEST(PendingPrinter, GarbledRowFails) {
  ct::test::expect_error([] { ct::print_pending(case_path("garbled_row")); },
                         case_path("garbled_row") + ":4: pending key is not NAME:CHECK");
  ct::test::expect_error([] { ct::print_pending(case_path("cut_row")); },
                         case_path("cut_row") + ":4: pending row without a reason");
}

// ---------------------------------------------------------------------------
// Header limits
// ---------------------------------------------------------------------------

class PendingHeader : public ct::test::FolderTest {};

TEST_F(PendingHeader, BareHeaderPassesAndOneLetterShortFails) {
  const std::string bare = write_text("bare", "# Unmet figures\n");
  EXPECT_EQ(ct::print_pending(bare), bare + ": unmet figures of the statement of work\n0 rows\n");
  const std::string short_header = write_text("short", "# Unmet figure\n");
  ct::test::expect_error([&] { ct::print_pending(short_header); }, "first line is not");
}

TEST_F(PendingHeader, HeaderBelowTheFirstLineFails) {
  const std::string blank_first = write_text("blank_first", "\n" + header);
  ct::test::expect_error([&] { ct::print_pending(blank_first); }, "first line is not");
  const std::string row_first = write_text("row_first", "sow:check/yosys_mapping  not built\n" + header);
  ct::test::expect_error([&] { ct::print_pending(row_first); }, "first line is not");
}

TEST_F(PendingHeader, OneRowIsCountedAsOne) {
  const std::string path = write_text("one", header + "sow:check/yosys_mapping  not built\n");
  EXPECT_EQ(ct::print_pending(path),
            path + ": unmet figures of the statement of work\nsow:check/yosys_mapping  not built\n1 row\n");
}

// ---------------------------------------------------------------------------
// Subcommand
// ---------------------------------------------------------------------------

TEST(PendingCommand, PrintsTheList) {
  const std::string path = case_path("ordinary");
  testing::internal::CaptureStdout();
  run_subcommand(path);
  EXPECT_EQ(testing::internal::GetCapturedStdout(), ct::print_pending(path));
}

TEST(PendingCommand, GateAndMissingFileThrow) {
  EXPECT_THROW(run_subcommand(case_path("gate_timed_paths")), ct::Error);
  EXPECT_THROW(run_subcommand(case_path("no_such_file")), ct::Error);
  EXPECT_THROW(run_subcommand(""), CLI::ParseError);
}
