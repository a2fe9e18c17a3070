// ---------------------------------------------------------------------------
// settle_test.cpp - settled delay grids written into control files
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "db/database.h"
#include "flow/settle.h"
#include "flow/settle_command.h"
#include "spec/cell_spec.h"
#include "test_support.h"

namespace fs = std::filesystem;
using ct::test::expect_error;
using ct::test::read_text;

namespace {

std::string case_file(const std::string& name) { return std::string(CT_SOURCE_DIR) + "/tests/cases/settle/" + name; }

ct::StateRecord state_of(const std::string& related_pin, const std::vector<double>& index_1,
                         const std::vector<double>& index_2) {
  ct::StateRecord state;
  state.related_pin = related_pin;
  state.output_pin = "Y";
  state.sense = ct::TimingSense::negative_unate;
  state.deck_hash = "00ff";
  const ct::Table2D table{index_1, index_2, std::vector<double>(index_1.size() * index_2.size(), 0.05)};
  state.tables["cell_fall"] = table;
  state.tables["fall_transition"] = table;
  return state;
}

// Final grids of a made-up rc run of a21oi_2
ct::CellRecord rc_record() {
  ct::CellRecord record;
  record.cell = "sky130_fd_sc_hd__a21oi_2";
  record.kind = "rc";
  record.corner = {"tt_025C_1v80", "tt", 1.8, 25.0, "tt_025C_1v80", "tt_025C_1v80"};
  record.netlist = "build/netlists/sky130_fd_sc_hd__a21oi_2.rc.spice";
  record.provenance = "command: celltiming -c sky130_fd_sc_hd__a21oi_2\ncommit: 0123456789ab\ndate: today";
  record.model.name = record.cell;
  record.states = {state_of("A1", {0.01, 0.05, 1.5}, {0.0005, 0.0125, 0.2}),
                   state_of("B1", {0.01, 0.755, 1.5}, {0.0005, 0.2}), state_of("A2", {0.01, 1.5}, {0.0005, 0.2})};
  return record;
}

ct::ConstraintTableRecord constraint_of(const std::string& timing_type, const std::string& constraint,
                                        const std::vector<double>& index_1, const std::vector<double>& index_2) {
  ct::ConstraintTableRecord table;
  table.pin = "D";
  table.related_pin = "CLK";
  table.timing_type = timing_type;
  table.constraint = constraint;
  table.liberty_criterion = "pushout";
  table.table = {index_1, index_2, std::vector<double>(index_1.size() * index_2.size(), 0.1)};
  return table;
}

// Final grids of a made-up rc run of dfrtp_4, with two of its constraint tables
ct::CellRecord flop_record() {
  ct::CellRecord record = rc_record();
  record.cell = record.model.name = "sky130_fd_sc_hd__dfrtp_4";
  record.netlist = "build/netlists/sky130_fd_sc_hd__dfrtp_4.rc.spice";
  record.states = {state_of("CLK", {0.01, 0.05, 1.5}, {0.0005, 0.0125, 0.2}),
                   state_of("RESET_B", {0.01, 1.5}, {0.0005, 0.2})};
  for (ct::StateRecord& state : record.states) state.output_pin = "Q";
  record.states[0].timing_type = "rising_edge";
  record.states[1].timing_type = "clear";
  record.constraint_tables = {constraint_of("setup_rising", "rise_constraint", {0.01, 0.5, 1.5}, {0.01, 0.26, 0.5, 1.5}),
                              constraint_of("hold_rising", "fall_constraint", {0.01, 1.5}, {0.01, 1.5})};
  return record;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  for (std::size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
    text.replace(at, from.size(), to);
  return text;
}

class Settle : public ct::test::FolderTest {
 protected:
  void SetUp() override {
    FolderTest::SetUp();
    database = (folder / "rc.json").string();
    ct::write_database(rc_record(), database);
  }

  // A copy of a case file in the test's folder
  std::string control_copy(const std::string& name) { return write_text(name, read_text(case_file(name))); }

  // a21oi_2_blocks.toml with its hand constraint grid moved to plain. As rc it
  // would be judged against the database, which holds no constraint table.
  std::string blocks_text() {
    return replaced(read_text(case_file("a21oi_2_blocks.toml")), "kind        = \"rc\"\npin         = \"A1\"",
                    "kind        = \"plain\"\npin         = \"A1\"");
  }

  std::string database;
};

}  // namespace

// The text before the rc block and from the hand-kept part on unchanged,
// and the block between them as expected
void expect_block_replaced(const std::string& original, const std::string& settled, const std::string& expected) {
  const std::size_t block = original.find("# Settled grids of rc");
  const std::size_t after = original.find("\n# Kept by hand");
  ASSERT_NE(block, std::string::npos);
  ASSERT_NE(after, std::string::npos);
  const std::string head = original.substr(0, block), tail = original.substr(after);
  ASSERT_GE(settled.size(), head.size() + tail.size());
  EXPECT_EQ(settled.substr(0, head.size()), head);
  EXPECT_EQ(settled.substr(settled.size() - tail.size()), tail);
  EXPECT_EQ(settled.substr(head.size(), settled.size() - head.size() - tail.size()), expected);
}

TEST_F(Settle, RewritesOnlyTheGeneratedBlock) {
  const std::string original = blocks_text();
  const std::string control = write_text("a21oi_2_blocks.toml", original);
  ct::settle_control_file(database, control);
  const std::string settled = read_text(control);

  // Every byte before and after the rc block as it was
  expect_block_replaced(original, settled,
                        replaced(read_text(case_file("rc_block.expected")), "@DATABASE@",
                                 std::filesystem::path(database).filename().string()));

  // The reader takes the new grids and keeps the plain one
  const ct::CellSpec cell = ct::read_cell_spec({control});
  ASSERT_EQ(cell.settled_delay_grids.size(), 4u);
  EXPECT_EQ(cell.settled_delay_grid("tt_025C_1v80", "rc", "B1", "Y")->index_1,
            (std::vector<double>{0.01, 0.755, 1.5}));
  EXPECT_EQ(cell.settled_delay_grid("tt_025C_1v80", "plain", "A1", "Y")->index_1,
            (std::vector<double>{0.01, 0.3, 1.5}));
  EXPECT_EQ(cell.settled_constraint_grids.size(), 1u);
  EXPECT_FALSE(fs::exists(control + ".partial"));
}

TEST_F(Settle, SettlingAgainChangesNothing) {
  const std::string control = write_text("a21oi_2_blocks.toml", blocks_text());
  ct::settle_control_file(database, control);
  const std::string once = read_text(control);
  ct::settle_control_file(database, control);
  EXPECT_EQ(read_text(control), once);
}

TEST_F(Settle, BlockIsAppendedWhereThereIsNone) {
  const std::string original = read_text(case_file("a21oi_2_plain_only.toml"));
  ASSERT_NE(original.back(), '\n');
  const std::string control = control_copy("a21oi_2_plain_only.toml");
  ct::settle_control_file(database, control);
  EXPECT_EQ(read_text(control),
            original + "\n\n" + replaced(read_text(case_file("rc_block.expected")), "@DATABASE@", std::filesystem::path(database).filename().string()));
}

TEST_F(Settle, MissingOrGarbledDatabaseFailsAndLeavesTheFile) {
  const std::string control = control_copy("a21oi_2_blocks.toml");
  const std::string original = read_text(control);
  expect_error([&] { ct::settle_control_file((folder / "absent.json").string(), control); },
               "can't read database " + (folder / "absent.json").string());
  expect_error([&] { ct::settle_control_file(CT_SOURCE_DIR "/tests/cases/db/garbled.json", control); },
               "database " CT_SOURCE_DIR "/tests/cases/db/garbled.json");
  const std::string cut = write_text("cut.json", read_text(database).substr(0, 400));
  expect_error([&] { ct::settle_control_file(cut, control); }, "database " + cut);
  EXPECT_EQ(read_text(control), original);
  EXPECT_FALSE(fs::exists(control + ".partial"));
}

TEST_F(Settle, DatabaseOfAnotherCellFails) {
  ct::CellRecord record = rc_record();
  record.cell = "sky130_fd_sc_hd__nand2_1";
  ct::write_database(record, database);
  const std::string control = control_copy("a21oi_2_blocks.toml");
  const std::string original = read_text(control);
  expect_error([&] { ct::settle_control_file(database, control); },
               "describes sky130_fd_sc_hd__a21oi_2, but the database " + database + " is of sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(read_text(control), original);
}

TEST_F(Settle, DatabaseWithAMissFails) {
  ct::CellRecord record = rc_record();
  record.missed = true;
  record.miss_check = "unseen";
  record.worst_miss = {"A1", "Y", "", "cell_fall", 0.03, 0.001, 0.050, 0.056, 0.0028, 1};
  record.worst_miss_bound_ns = 0.0028;
  ct::write_database(record, database);
  const std::string control = control_copy("a21oi_2_blocks.toml");
  const std::string original = read_text(control);
  expect_error([&] { ct::settle_control_file(database, control); },
               "database " + database + " holds a measured miss, so its grids have not settled");
  EXPECT_EQ(read_text(control), original);
}

TEST_F(Settle, PairTheCellLacksFails) {
  ct::CellRecord record = rc_record();
  record.states.push_back(state_of("C1", {0.01, 1.5}, {0.0005, 0.2}));
  ct::write_database(record, database);
  const std::string control = control_copy("a21oi_2_blocks.toml");
  expect_error([&] { ct::settle_control_file(database, control); },
               "related_pin: \"C1\" is not an input pin of sky130_fd_sc_hd__a21oi_2");
}

TEST_F(Settle, HandEntryOfTheSameKindAndCornerFails) {
  const std::string control = control_copy("a21oi_2_hand_entry.toml");
  const std::string original = read_text(control);
  expect_error([&] { ct::settle_control_file(database, control); }, "A1 -> Y of rc at tt_025C_1v80 given twice");
  EXPECT_EQ(read_text(control), original);
}

// A hand entry of a pair that the database does not hold passes the reader
TEST_F(Settle, HandEntryOfAnotherPairFails) {
  ct::CellRecord record = rc_record();
  record.states.pop_back();  // A2
  ct::write_database(record, database);
  const std::string text = read_text(case_file("a21oi_2_hand_entry.toml"));
  const std::string control = write_text("hand_a2.toml", replaced(text, "related_pin = \"A1\"", "related_pin = \"A2\""));
  expect_error([&] { ct::settle_control_file(database, control); },
               "hand_a2.toml: settled_delay_grid A2 -> Y of rc at tt_025C_1v80 is not the database's grid");
}

TEST_F(Settle, TwoBlocksOfOneKindAndCornerFail) {
  const std::string text = read_text(case_file("a21oi_2_blocks.toml"));
  const std::string block = text.substr(text.find("# Settled grids of rc"));
  const std::string control = write_text("twice.toml", text + "\n" + block.substr(0, block.find("\n\n") + 1));
  expect_error([&] { ct::settle_control_file(database, control); },
               "the control file holds two blocks of settled grids of rc at tt_025C_1v80 (lines 28 and 64)");
}

// ---------------------------------------------------------------------------
// Constraint grids
// ---------------------------------------------------------------------------

TEST_F(Settle, ConstraintTablesFollowTheDelayGrids) {
  ct::write_database(flop_record(), database);
  const std::string original = read_text(case_file("dfrtp_4_blocks.toml"));
  const std::string control = control_copy("dfrtp_4_blocks.toml");
  ct::settle_control_file(database, control);
  const std::string settled = read_text(control);

  // The old block, constraint entry and all, gives way to the new one
  expect_block_replaced(original, settled,
                        replaced(read_text(case_file("dfrtp_4_rc_block.expected")), "@DATABASE@",
                                 fs::path(database).filename().string()));

  // Read back, the rc grids are the database's and the plain one is kept
  const ct::CellSpec cell = ct::read_cell_spec({control});
  ASSERT_EQ(cell.settled_constraint_grids.size(), 3u);
  using Axes = std::pair<std::vector<double>, std::vector<double>>;
  std::map<std::vector<std::string>, Axes> grids;
  for (const ct::SettledConstraintGrid& grid : cell.settled_constraint_grids) {
    EXPECT_EQ(grid.corner, "tt_025C_1v80");
    EXPECT_EQ(grid.pin, "D");
    EXPECT_EQ(grid.related_pin, "CLK");
    grids[{grid.kind, grid.timing_type, grid.constraint}] = {grid.index_1, grid.index_2};
  }
  EXPECT_EQ((grids[{"rc", "setup_rising", "rise_constraint"}]), (Axes{{0.01, 0.5, 1.5}, {0.01, 0.26, 0.5, 1.5}}));
  EXPECT_EQ((grids[{"rc", "hold_rising", "fall_constraint"}]), (Axes{{0.01, 1.5}, {0.01, 1.5}}));
  EXPECT_EQ((grids[{"plain", "setup_rising", "rise_constraint"}]), (Axes{{0.01, 1.5}, {0.01, 1.5}}));
  const ct::SettledDelayGrid* clock = cell.settled_delay_grid("tt_025C_1v80", "rc", "CLK", "Q");
  ASSERT_NE(clock, nullptr);
  EXPECT_EQ(clock->index_1, (std::vector<double>{0.01, 0.05, 1.5}));
  EXPECT_FALSE(fs::exists(control + ".partial"));

  ct::settle_control_file(database, control);
  EXPECT_EQ(read_text(control), settled);
}

TEST_F(Settle, MissedConstraintTableFailsAndLeavesTheFile) {
  ct::CellRecord record = flop_record();
  record.constraint_tables[0].missed = true;
  record.constraint_tables[0].miss = "centre (0.255, 0.255) is 0.006 ns off, allowed 0.004 ns";
  record.constraint_tables[1].missed = true;
  record.constraint_tables[1].miss = "search at (0.01, 0.01) found no bound";
  ct::write_database(record, database);
  const std::string control = control_copy("dfrtp_4_blocks.toml");
  const std::string original = read_text(control);
  expect_error([&] { ct::settle_control_file(database, control); },
               "database " + database + " holds a missed constraint table, so its grids have not settled: " +
                   "centre (0.255, 0.255) is 0.006 ns off, allowed 0.004 ns");
  EXPECT_EQ(read_text(control), original);
  EXPECT_FALSE(fs::exists(control + ".partial"));
}

// Only the generated block is rewritten, so an rc entry by hand is judged
TEST_F(Settle, HandConstraintEntryOutsideTheBlockFails) {
  const std::string control = control_copy("a21oi_2_blocks.toml");
  const std::string original = read_text(control);
  expect_error([&] { ct::settle_control_file(database, control); },
               "a21oi_2_blocks.toml: settled_constraint_grid A1 setup_rising rise_constraint of rc at tt_025C_1v80 "
               "is not the database's grid");
  EXPECT_EQ(read_text(control), original);
  EXPECT_FALSE(fs::exists(control + ".partial"));

  // Likewise a flop's hand entry of a table the database lacks
  ct::write_database(flop_record(), database);
  const std::string text = read_text(case_file("dfrtp_4_blocks.toml"));
  const std::string flop = write_text(
      "hand_hold.toml", replaced(replaced(text, "kind        = \"plain\"", "kind        = \"rc\""),
                                 "timing_type = \"setup_rising\"\nconstraint  = \"rise_constraint\"\nindex_1     = [0.01,   1.5]",
                                 "timing_type = \"hold_rising\"\nconstraint  = \"rise_constraint\"\nindex_1     = [0.01,   1.5]"));
  const std::string flop_original = read_text(flop);
  expect_error([&] { ct::settle_control_file(database, flop); },
               "hand_hold.toml: settled_constraint_grid D hold_rising rise_constraint of rc at tt_025C_1v80 "
               "is not the database's grid");
  EXPECT_EQ(read_text(flop), flop_original);
}

TEST(SettleProvenance, CommitOrNone) {
  EXPECT_EQ(ct::provenance_commit("command: x\ncommit: b3b95c41a57b\ndate: y"), "b3b95c41a57b");
  EXPECT_EQ(ct::provenance_commit("command: x\ncommit: b3b95c41a57b+changes\ndate: y"), "b3b95c41a57b+changes");
  EXPECT_EQ(ct::provenance_commit("command: x\ncommit: none (not run in a git checkout)\ndate: y"), "");
  EXPECT_EQ(ct::provenance_commit("test"), "");
}

TEST_F(Settle, MarkerWithoutCommit) {
  ct::CellRecord record = rc_record();
  record.provenance = "command: x\ncommit: none (not run in a git checkout)\ndate: y";
  ct::write_database(record, database);
  const std::string control = control_copy("a21oi_2_plain_only.toml");
  ct::settle_control_file(database, control);
  EXPECT_NE(read_text(control).find("generated by `celltiming settle` from " + std::filesystem::path(database).filename().string() + "\n[[settled_delay_grid]]"),
            std::string::npos);
}

TEST_F(Settle, CommandLine) {
  const std::string control = control_copy("a21oi_2_plain_only.toml");
  ct::test::run_command_line(ct::add_settle_subcommand, {"celltiming", "settle", "--db", database, control});
  EXPECT_EQ(ct::read_cell_spec({control}).settled_delay_grids.size(), 3u);
  EXPECT_THROW(ct::test::run_command_line(ct::add_settle_subcommand, {"celltiming", "settle", control}),
               CLI::ParseError);
}
