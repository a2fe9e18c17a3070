// ---------------------------------------------------------------------------
// settled_constraint_grid_test.cpp - settled constraint grids of a flop
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <string>
#include <vector>

#include <CLI/CLI.hpp>

#include "flow/characterise.h"
#include "flow/constraint_tables.h"
#include "liberty/kit_reader.h"
#include "spice/cache.h"
#include "test_support.h"

using ct::test::expect_error;

namespace {

const std::string flop = "sky130_fd_sc_hd__dfrtp_4";

const ct::KitLiberty& typical_kit() {
  static const ct::KitLiberty kit(ct::test::kit_lib("tt_025C_1v80"));
  return kit;
}

ct::SettledConstraintGrid settled_of(const std::string& timing_type, const std::string& constraint,
                                     const std::vector<double>& index_1, const std::vector<double>& index_2,
                                     const std::string& corner = "tt_025C_1v80", const std::string& kind = "rc") {
  return {corner, kind, "D", "CLK", timing_type, constraint, index_1, index_2};
}

// dfrtp_4 with the kit's tt cell as its grid corner and the given settled grids
ct::CellSetup setup_of(const std::vector<ct::SettledConstraintGrid>& settled) {
  ct::CellSetup setup;
  setup.control.cell.name = flop;
  setup.control.cell.settled_constraint_grids = settled;
  setup.request.cell = flop;
  setup.grid_cell = typical_kit().cell(flop);
  return setup;
}

std::string end_message(const std::string& table, const std::string& axis, const std::string& end) {
  return flop + ": settled_constraint_grid D " + table + " of rc at tt_025C_1v80: " + axis +
         " does not hold the shipped grid's end " + end;
}

}  // namespace

// ---------------------------------------------------------------------------
// settled_constraint_grids
// ---------------------------------------------------------------------------

// Every shipped D table of dfrtp_4 runs from 0.01 to 1.5 ns on both axes
TEST(SettledConstraintGrid, ShippedGridOfTheTests) {
  const ct::KitCell cell = typical_kit().cell(flop);
  for (const char* timing_type : {"setup_rising", "hold_rising"}) {
    const ct::KitConstraint& group = cell.constraint("D", "CLK", timing_type);
    ASSERT_TRUE(group.rise_constraint && group.fall_constraint) << timing_type;
    for (const auto* index : {&group.rise_constraint->index_1, &group.rise_constraint->index_2,
                              &group.fall_constraint->index_1, &group.fall_constraint->index_2}) {
      ASSERT_GE(index->size(), 2u) << timing_type;
      EXPECT_EQ(index->front(), 0.01) << timing_type;
      EXPECT_EQ(index->back(), 1.5) << timing_type;
    }
  }
}

TEST(SettledConstraintGrid, GridHoldingBothEndsIsReturned) {
  const ct::CellSetup setup =
      setup_of({settled_of("setup_rising", "rise_constraint", {0.01, 0.2, 0.5, 1.5}, {0.01, 0.5, 0.9, 1.5}),
                settled_of("hold_rising", "fall_constraint", {0.01, 1.5}, {0.005, 0.01, 1.5, 2.0})});
  const ct::SettledConstraintGrids grids = ct::settled_constraint_grids(setup, "tt_025C_1v80", "rc");
  ASSERT_EQ(grids.size(), 2u);
  const ct::Grid& setup_rise = grids.at({"D", "setup_rising", "rise_constraint"});
  EXPECT_EQ(setup_rise.input_transition_ns, (std::vector<double>{0.01, 0.2, 0.5, 1.5}));
  EXPECT_EQ(setup_rise.output_load_pf, (std::vector<double>{0.01, 0.5, 0.9, 1.5}));
  const ct::Grid& hold_fall = grids.at({"D", "hold_rising", "fall_constraint"});
  EXPECT_EQ(hold_fall.input_transition_ns, (std::vector<double>{0.01, 1.5}));
  EXPECT_EQ(hold_fall.output_load_pf, (std::vector<double>{0.005, 0.01, 1.5, 2.0}));
}

TEST(SettledConstraintGrid, GridWithoutTheFirstPointOfIndex1Fails) {
  const ct::CellSetup setup =
      setup_of({settled_of("setup_rising", "rise_constraint", {0.02, 0.5, 1.5}, {0.01, 0.5, 1.5})});
  expect_error([&] { ct::settled_constraint_grids(setup, "tt_025C_1v80", "rc"); },
               end_message("setup_rising rise_constraint", "index_1", "0.01"));
}

TEST(SettledConstraintGrid, GridWithoutTheLastPointOfIndex2Fails) {
  const ct::CellSetup setup =
      setup_of({settled_of("hold_rising", "fall_constraint", {0.01, 0.5, 1.5}, {0.01, 0.5, 1.4})});
  expect_error([&] { ct::settled_constraint_grids(setup, "tt_025C_1v80", "rc"); },
               end_message("hold_rising fall_constraint", "index_2", "1.5"));
}

TEST(SettledConstraintGrid, GridWithoutTheOtherEndsFails) {
  const ct::CellSetup last_of_index_1 =
      setup_of({settled_of("setup_rising", "fall_constraint", {0.01, 0.5}, {0.01, 1.5})});
  expect_error([&] { ct::settled_constraint_grids(last_of_index_1, "tt_025C_1v80", "rc"); },
               end_message("setup_rising fall_constraint", "index_1", "1.5"));
  const ct::CellSetup first_of_index_2 =
      setup_of({settled_of("hold_rising", "rise_constraint", {0.01, 1.5}, {0.5, 1.5})});
  expect_error([&] { ct::settled_constraint_grids(first_of_index_2, "tt_025C_1v80", "rc"); },
               end_message("hold_rising rise_constraint", "index_2", "0.01"));
}

// Grids of another corner or kind are neither returned nor judged
TEST(SettledConstraintGrid, GridOfAnotherCornerOrKindIsLeftOut) {
  const ct::CellSetup setup =
      setup_of({settled_of("setup_rising", "rise_constraint", {0.01, 0.3, 1.5}, {0.01, 1.5}, "ss_100C_1v60", "rc"),
                settled_of("setup_rising", "rise_constraint", {0.01, 0.7, 1.5}, {0.01, 1.5}, "tt_025C_1v80", "plain"),
                settled_of("hold_rising", "rise_constraint", {0.2, 0.3}, {0.2, 0.3}, "ff_n40C_1v95", "rc")});
  EXPECT_TRUE(ct::settled_constraint_grids(setup, "tt_025C_1v80", "rc").empty());

  const ct::SettledConstraintGrids plain = ct::settled_constraint_grids(setup, "tt_025C_1v80", "plain");
  ASSERT_EQ(plain.size(), 1u);
  EXPECT_EQ(plain.at({"D", "setup_rising", "rise_constraint"}).input_transition_ns,
            (std::vector<double>{0.01, 0.7, 1.5}));
}

TEST(SettledConstraintGrid, TableTheGridCornerLacksFails) {
  ct::SettledConstraintGrid settled = settled_of("setup_rising", "rise_constraint", {0.01, 1.5}, {0.01, 1.5});
  settled.pin = "RESET_B";
  const ct::CellSetup setup = setup_of({settled});
  expect_error([&] { ct::settled_constraint_grids(setup, "tt_025C_1v80", "rc"); },
               "pin RESET_B has no setup_rising group of related_pin CLK");
}

// ---------------------------------------------------------------------------
// Names of measure_data_pin_tables
// ---------------------------------------------------------------------------

// The names are checked before any arc is looked for, so an empty setup stops
// at its missing rising_edge arc once every name is one of the four
TEST(ConstraintTablesOptionNames, NameOutsideTheFourFails) {
  const ct::CellSetup setup = setup_of({});
  const std::string folder = ct::test::scratch("cache").string();
  ct::Cache cache(folder, "ngspice", false, CT_SOURCE_DIR);
  for (const char* name : {"setup_falling/rise_constraint", "hold_rising/rise", "recovery_rising/rise_constraint",
                           "setup_rising"})
    expect_error([&] { ct::measure_data_pin_tables(setup, "", cache, {}, {"hold_rising/fall_constraint", name}); },
                 std::string("constraint table ") + name + " is none of setup_rising or hold_rising");
  expect_error([&] {
    ct::measure_data_pin_tables(setup, "", cache, {},
                                {"setup_rising/rise_constraint", "setup_rising/fall_constraint",
                                 "hold_rising/rise_constraint", "hold_rising/fall_constraint"});
  },
               flop + " has no rising_edge arc");
}

// --constraint-tables takes one comma-separated token, so the control files
// after it stay the positionals; a name outside the four fails before any run
TEST(ConstraintTablesOptionNames, OptionKeepsTheControlFilesAfterIt) {
  CLI::App app;
  ct::CharacteriseOptions options;
  ct::add_characterise_options(app, options);
  app.parse(std::vector<std::string>{"spec/cells/sky130_fd_sc_hd__dfrtp_4.toml", "spec/defaults.toml",
                                     "setup_rising/fall_constraint,hold_rising/fall_constraint", "--constraint-tables",
                                     "rc", "--kind", "sky130_fd_sc_hd__dfrtp_4", "-c"});
  EXPECT_EQ(options.constraint_tables,
            (std::vector<std::string>{"setup_rising/fall_constraint", "hold_rising/fall_constraint"}));
  EXPECT_EQ(options.control_files,
            (std::vector<std::string>{"spec/defaults.toml", "spec/cells/sky130_fd_sc_hd__dfrtp_4.toml"}));
  ct::test::expect_error([] { ct::check_constraint_table_names({"setup_rising/fall_constraint", ""}); },
                         "constraint table  is none of");
  EXPECT_NO_THROW(ct::check_constraint_table_names(options.constraint_tables));
}

// A settled grid of a pin other than the data pin fails before any run,
// where it would otherwise have stood for D's table of the same type and edge
TEST(ConstraintTablesOptionNames, SettledGridOfAnotherPinFails) {
  ct::CellSetup setup = setup_of({});
  ct::ArcState clocked;
  clocked.related_pin = "CLK";
  clocked.output_pin = "Q";
  clocked.timing_type = "rising_edge";
  clocked.clock_pin = "CLK";
  clocked.data_pin = "D";
  setup.groups.push_back({"CLK", "Q", ct::TimingSense::non_unate, {clocked}});
  const std::string folder = ct::test::scratch("cache_pin").string();
  ct::Cache cache(folder, "ngspice", false, CT_SOURCE_DIR);
  ct::SettledConstraintGrids settled;
  settled[{"RESET_B", "setup_rising", "rise_constraint"}] = {{0.01, 1.5}, {0.01, 1.5}};
  expect_error([&] { ct::measure_data_pin_tables(setup, "", cache, settled, {"setup_rising/rise_constraint"}); },
               "settled_constraint_grid of pin RESET_B setup_rising rise_constraint names no table");
}
