// ---------------------------------------------------------------------------
// spec_settled_grid_test.cpp - settled grids of the control files
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "core/types.h"
#include "spec/cell_spec.h"
#include "test_support.h"

using ct::test::failure_of;

namespace {

std::string project_file(const std::string& cell) {
  return std::string(CT_SOURCE_DIR) + "/spec/cells/sky130_fd_sc_hd__" + cell + ".toml";
}
std::string case_file(const std::string& name) { return std::string(CT_SOURCE_DIR) + "/tests/cases/spec/" + name; }

}  // namespace

TEST(SpecSettledGrid, GoodFileReads) {
  const ct::CellSpec cell = ct::read_cell_spec({project_file("dfrtp_4"), case_file("settled_good.toml")});
  ASSERT_EQ(cell.settled_delay_grids.size(), 3u);
  const ct::SettledDelayGrid& clock = cell.settled_delay_grids[0];
  EXPECT_EQ(clock.corner, "tt_025C_1v80");
  EXPECT_EQ(clock.kind, "rc");
  EXPECT_EQ(clock.related_pin, "CLK");
  EXPECT_EQ(clock.pin, "Q");
  EXPECT_EQ(clock.index_1, (std::vector<double>{0.01, 0.1, 1.5}));
  EXPECT_EQ(clock.index_2, (std::vector<double>{0.0005, 0.002, 0.01}));
  // An integer is a number too
  EXPECT_EQ(cell.settled_delay_grids[2].index_2, (std::vector<double>{0.0005, 1.0}));

  // Lookup by corner, kind and pair
  EXPECT_EQ(cell.settled_delay_grid("tt_025C_1v80", "plain", "CLK", "Q"), &cell.settled_delay_grids[1]);
  EXPECT_EQ(cell.settled_delay_grid("tt_025C_1v80", "plain", "RESET_B", "Q"), nullptr);
  EXPECT_EQ(cell.settled_delay_grid("ss_n40C_1v62", "rc", "CLK", "Q"), nullptr);

  ASSERT_EQ(cell.settled_constraint_grids.size(), 1u);
  const ct::SettledConstraintGrid& setup = cell.settled_constraint_grids[0];
  EXPECT_EQ(setup.pin, "D");
  EXPECT_EQ(setup.related_pin, "CLK");
  EXPECT_EQ(setup.timing_type, "setup_rising");
  EXPECT_EQ(setup.constraint, "rise_constraint");
  EXPECT_EQ(setup.index_1, (std::vector<double>{0.01, 0.5, 1.5}));
  EXPECT_EQ(setup.index_2, (std::vector<double>{0.01, 1.5}));
}

TEST(SpecSettledGrid, CellWithoutSettledGridsReadsEmpty) {
  const ct::CellSpec cell = ct::read_cell_spec({case_file("cell_a21oi_2_unsettled.toml")});
  EXPECT_TRUE(cell.settled_delay_grids.empty());
  EXPECT_TRUE(cell.settled_constraint_grids.empty());
}

TEST(SpecSettledGrid, LaterFileReplacesTheListWhole) {
  const ct::CellSpec cell = ct::read_cell_spec(
      {project_file("dfrtp_4"), case_file("settled_good.toml"), case_file("settled_override.toml")});
  ASSERT_EQ(cell.settled_delay_grids.size(), 1u);
  EXPECT_EQ(cell.settled_delay_grids[0].corner, "ss_n40C_1v62");
  // The constraint list, which the later file does not give, is kept
  EXPECT_EQ(cell.settled_constraint_grids.size(), 1u);
}

TEST(SpecSettledGrid, RefusedEntriesFailNamingFileAndEntry) {
  struct Case {
    const char* cell;
    const char* file;
    const char* expected;
  };
  const Case cases[] = {
      {"a21oi_2", "settled_repeated.toml", "settled_delay_grid #3: A1 -> Y of rc at tt_025C_1v80 given twice"},
      {"a21oi_2", "settled_not_increasing.toml",
       "settled_delay_grid #1.index_1: point 3 does not increase on the one before"},
      {"a21oi_2", "settled_one_point.toml", "settled_delay_grid #1.index_2: an index needs at least two points, found 1"},
      {"a21oi_2", "settled_empty_index.toml",
       "settled_delay_grid #1.index_1: an index needs at least two points, found 0"},
      {"a21oi_2", "settled_not_positive.toml", "settled_delay_grid #1.index_2: point 1 is not positive"},
      {"a21oi_2", "settled_unknown_kind.toml",
       "settled_delay_grid #1.kind: \"spef\" is not one of rc, plain, c, rc_all"},
      {"a21oi_2", "settled_unknown_pin.toml",
       "settled_delay_grid #1.related_pin: \"C1\" is not an input pin of sky130_fd_sc_hd__a21oi_2"},
      {"a21oi_2", "settled_pin_not_output.toml",
       "settled_delay_grid #1.pin: \"B1\" is not an output pin of sky130_fd_sc_hd__a21oi_2"},
      {"a21oi_2", "settled_missing_key.toml", "settled_delay_grid #1.kind: missing key"},
      {"a21oi_2", "settled_unknown_key.toml", "settled_delay_grid #1.index_3: unknown key"},
      {"a21oi_2", "settled_index_string.toml",
       "settled_delay_grid #1.index_1: expected an array of numbers, holding a string"},
      {"dfrtp_4", "settled_constraint_repeated.toml",
       "settled_constraint_grid #2: D hold_rising fall_constraint of related_pin CLK of rc at tt_025C_1v80 given twice"},
      {"dfrtp_4", "settled_constraint_output_pin.toml",
       "settled_constraint_grid #1.pin: \"Q\" is not an input pin of sky130_fd_sc_hd__dfrtp_4"},
      {"dfrtp_4", "settled_constraint_bad_type.toml",
       "settled_constraint_grid #1.timing_type: \"recovery_rising\" is not one of setup_rising, hold_rising"},
      {"dfrtp_4", "settled_constraint_not_increasing.toml",
       "settled_constraint_grid #1.index_2: point 2 does not increase on the one before"}};
  for (const Case& test : cases) {
    const std::string message = failure_of([&] { ct::read_cell_spec({project_file(test.cell), case_file(test.file)}); });
    EXPECT_NE(message.find(test.expected), std::string::npos) << test.file << ": " << message;
    EXPECT_NE(message.find(test.file), std::string::npos) << test.file << ": " << message;
  }
}

// The control files read whole, with the defaults before them
TEST(SpecSettledGrid, ControlFilesCarryTheGrids) {
  const ct::ControlFiles control = ct::read_control_files(
      {CT_SOURCE_DIR "/spec/defaults.toml", project_file("dfrtp_4"), case_file("settled_good.toml")});
  EXPECT_EQ(control.cell.settled_delay_grids.size(), 3u);
  EXPECT_EQ(control.cell.settled_constraint_grids.size(), 1u);
}
