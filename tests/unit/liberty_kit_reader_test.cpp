// ---------------------------------------------------------------------------
// liberty_kit_reader_test.cpp - header and grids of the shipped Liberty
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <fstream>
#include <regex>

#include "core/types.h"
#include "liberty/kit_reader.h"
#include "test_support.h"

using ct::test::kit_lib;

namespace {

// The kit is parsed once for the suite
const ct::KitLiberty& typical_kit() {
  static const ct::KitLiberty kit(kit_lib("tt_025C_1v80"));
  return kit;
}

// A complete header of our own making; each test spoils one line
const char* const header_text = R"(library (made_up) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  driver_model : "ramp";
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
}
)";

ct::LibertyHeader header_of(const std::string& text) {
  return ct::read_kit_header(ct::parse_liberty(text, "made_up.lib"), "made_up.lib");
}

std::string replace_line(const std::string& text, const std::string& key,
                         const std::string& replacement) {
  std::regex line("  " + key + "[ (][^\n]*\n");
  std::string result = std::regex_replace(text, line, replacement);
  if (result == text) throw ct::Error("no line " + key + " in the header text");
  return result;
}

// One cell whose cell_fall index disagrees with its cell_rise index
const char* const disagreeing_cell = R"(
  cell (two_grids) {
    area : 1;
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("1, 2", "3, 4"); }
        cell_fall (t) { index_1 ("0.01, 0.2"); index_2 ("0.001, 0.01"); values ("1, 2", "3, 4"); }
      }
    }
  }
)";

// One cell whose cell_rise holds the given index_1 and values
std::string cell_with_table(const std::string& index_1, const std::string& values) {
  return R"(
  cell (sized) {
    area : 1;
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t) { index_1 (")" + index_1 + R"("); index_2 ("0.001, 0.01"); values ()" +
         values + R"(); }
      }
    }
  }
)";
}

ct::KitCell read_sized(const std::string& index_1, const std::string& values) {
  std::string text = header_text;
  text.insert(text.rfind('}'), cell_with_table(index_1, values));
  return ct::read_kit_cell(ct::parse_liberty(text, "made_up.lib"), "sized", "made_up.lib");
}

}  // namespace

TEST(LibertyKitReader, HeaderOfTypicalCorner) {
  const ct::LibertyHeader& header = typical_kit().header();
  EXPECT_EQ(header.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_EQ(header.delay_model, "table_lookup");
  EXPECT_EQ(header.time_unit, "1ns");
  EXPECT_EQ(header.voltage_unit, "1V");
  EXPECT_EQ(header.current_unit, "1mA");
  EXPECT_EQ(header.pulling_resistance_unit, "1kohm");
  EXPECT_EQ(header.leakage_power_unit, "1nW");
  EXPECT_EQ(header.capacitive_load_unit_value, 1.0);
  EXPECT_EQ(header.capacitive_load_unit_name, "pf");
  EXPECT_EQ(header.input_threshold_pct_rise, 50.0);
  EXPECT_EQ(header.input_threshold_pct_fall, 50.0);
  EXPECT_EQ(header.output_threshold_pct_rise, 50.0);
  EXPECT_EQ(header.output_threshold_pct_fall, 50.0);
  EXPECT_EQ(header.slew_lower_threshold_pct_rise, 20.0);
  EXPECT_EQ(header.slew_lower_threshold_pct_fall, 20.0);
  EXPECT_EQ(header.slew_upper_threshold_pct_rise, 80.0);
  EXPECT_EQ(header.slew_upper_threshold_pct_fall, 80.0);
  EXPECT_EQ(header.slew_derate_from_library, 1.0);
  EXPECT_EQ(header.driver_waveform_name, "ramp");
  EXPECT_EQ(header.nom_process, 1.0);
  EXPECT_EQ(header.nom_voltage, 1.8);
  EXPECT_EQ(header.nom_temperature, 25.0);
}

TEST(LibertyKitReader, HeadersOfGridCorners) {
  // The shipped corners that corners.toml takes grids from
  const std::vector<std::pair<std::string, double>> corners = {
      {"ss_100C_1v60", 1.60}, {"ss_n40C_1v60", 1.60}, {"ff_n40C_1v95", 1.95},
      {"ff_100C_1v95", 1.95}};
  for (const auto& [corner, volts] : corners) {
    ct::KitLiberty kit(kit_lib(corner));
    EXPECT_EQ(kit.header().nom_voltage, volts) << corner;
    EXPECT_EQ(kit.header().time_unit, "1ns") << corner;
  }
}

TEST(LibertyKitReader, GridsOfA21oi2) {
  ct::KitCell cell = typical_kit().cell("sky130_fd_sc_hd__a21oi_2");
  EXPECT_EQ(cell.pin("Y").direction, "output");
  EXPECT_EQ(cell.pin("A1").direction, "input");
  EXPECT_EQ(cell.pins.size(), 4u);
  EXPECT_EQ(cell.pg_pins.size(), 4u);
  EXPECT_EQ(cell.grids.size(), 3u);
  for (const char* related : {"A1", "A2", "B1"}) {
    const ct::Grid& grid = cell.grid("Y", related);
    ASSERT_EQ(grid.input_transition_ns.size(), 7u) << related;
    ASSERT_EQ(grid.output_load_pf.size(), 7u) << related;
    EXPECT_DOUBLE_EQ(grid.input_transition_ns.front(), 0.01) << related;
    EXPECT_DOUBLE_EQ(grid.input_transition_ns.back(), 1.5) << related;
    EXPECT_DOUBLE_EQ(grid.output_load_pf.front(), 0.0005) << related;
    EXPECT_DOUBLE_EQ(grid.output_load_pf.back(), 0.128184) << related;
  }
  const ct::TimingGroup& timing =
      cell.timing("Y", "A1", ct::TimingSense::negative_unate, "");
  EXPECT_EQ(timing.tables.size(), 4u);
  EXPECT_EQ(timing.tables.at("cell_rise").values.size(), 49u);
  EXPECT_THROW(cell.timing("Y", "A1", ct::TimingSense::positive_unate, ""), ct::Error);
  EXPECT_THROW(cell.grid("Y", "C1"), ct::Error);
}

TEST(LibertyKitReader, ReadsEveryListedCell) {
  std::ifstream list(CT_SOURCE_DIR "/cells.list");
  ASSERT_TRUE(list.good());
  int cells = 0;
  for (std::string name; std::getline(list, name);) {
    if (name.empty() || name[0] == '#') continue;
    ct::KitCell cell = typical_kit().cell(name);
    EXPECT_FALSE(cell.grids.empty()) << name;
    ++cells;
  }
  EXPECT_EQ(cells, 6);
}

TEST(LibertyKitReader, CellNotInFileFails) {
  EXPECT_THROW(typical_kit().cell("sky130_fd_sc_hd__nokit_1"), ct::Error);
}

TEST(LibertyKitReader, MissingFileFails) {
  EXPECT_THROW(ct::KitLiberty(CT_SOURCE_DIR "/tests/cases/liberty/nokit.lib"), ct::Error);
}

TEST(LibertyKitReader, OwnHeaderReads) {
  ct::LibertyHeader header = header_of(header_text);
  EXPECT_EQ(header.driver_waveform_name, "ramp");
  EXPECT_EQ(header.nom_voltage, 1.8);
}

TEST(LibertyKitReader, MissingHeaderKeyFails) {
  for (const char* key :
       {"time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
        "leakage_power_unit", "capacitive_load_unit", "input_threshold_pct_rise",
        "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "slew_derate_from_library", "driver_model", "nom_process", "nom_voltage",
        "nom_temperature"}) {
    std::string text = replace_line(header_text, key, "");
    try {
      header_of(text);
      ADD_FAILURE() << "no error without " << key;
    } catch (const ct::Error& error) {
      std::string message = error.what();
      EXPECT_NE(message.find(key), std::string::npos) << message;
    }
  }
}

TEST(LibertyKitReader, UnknownUnitFails) {
  EXPECT_THROW(header_of(replace_line(header_text, "time_unit", "  time_unit : \"1xs\";\n")),
               ct::Error);
  // Just past the largest scale, 100
  EXPECT_THROW(header_of(replace_line(header_text, "time_unit", "  time_unit : \"1000ns\";\n")),
               ct::Error);
  EXPECT_NO_THROW(header_of(replace_line(header_text, "time_unit", "  time_unit : \"100ps\";\n")));
  EXPECT_THROW(header_of(replace_line(header_text, "voltage_unit", "  voltage_unit : \"V\";\n")),
               ct::Error);
  EXPECT_THROW(header_of(replace_line(header_text, "capacitive_load_unit",
                                      "  capacitive_load_unit (1, nf);\n")),
               ct::Error);
  EXPECT_THROW(header_of(replace_line(header_text, "capacitive_load_unit",
                                      "  capacitive_load_unit (1);\n")),
               ct::Error);
  EXPECT_THROW(header_of(replace_line(header_text, "nom_voltage", "  nom_voltage : high;\n")),
               ct::Error);
}

TEST(LibertyKitReader, DisagreeingGridsFail) {
  std::string text = header_text;
  text.insert(text.rfind('}'), disagreeing_cell);
  ct::LibertyGroup library = ct::parse_liberty(text, "made_up.lib");
  EXPECT_THROW(ct::read_kit_cell(library, "two_grids", "made_up.lib"), ct::Error);
}

TEST(LibertyKitReader, TableSizesMustMatchIndex) {
  EXPECT_EQ(read_sized("0.01, 0.1", "\"1, 2\", \"3, 4\"").grid("Y", "A").input_transition_ns.size(),
            2u);
  // One row past index_1, one row short, one value past index_2, one short
  EXPECT_THROW(read_sized("0.01, 0.1", "\"1, 2\", \"3, 4\", \"5, 6\""), ct::Error);
  EXPECT_THROW(read_sized("0.01, 0.1", "\"1, 2\""), ct::Error);
  EXPECT_THROW(read_sized("0.01, 0.1", "\"1, 2, 9\", \"3, 4\""), ct::Error);
  EXPECT_THROW(read_sized("0.01, 0.1", "\"1\", \"3, 4\""), ct::Error);
  EXPECT_THROW(read_sized("0.01, 0.1", "\"1, 2\", \"3, x\""), ct::Error);
}

// ---------------------------------------------------------------------------
// Flops
// ---------------------------------------------------------------------------

namespace {

// A flop cell with the given ff group text
ct::KitCell read_flop(const std::string& ff_text) {
  std::string text = header_text;
  text.insert(text.rfind('}'), "\n  cell (flop) {\n    area : 1;\n" + ff_text +
                                   "    pin (CLK) { direction : input; clock : true; }\n"
                                   "    pin (D) { direction : input; }\n"
                                   "    pin (Q) { direction : output; function : \"IQ\"; }\n  }\n");
  return ct::read_kit_cell(ct::parse_liberty(text, "made_up.lib"), "flop", "made_up.lib");
}

const std::string flop_ff = "    ff (\"IQ\", \"IQ_N\") { clocked_on : \"CLK\"; next_state : \"D\"; }\n";

}  // namespace

TEST(LibertyKitReader, WrittenFlopKeepsItsFfGroup) {
  const ct::KitLiberty liberty(CT_SOURCE_DIR "/tests/cases/liberty/writer_dfrtp_4.lib", ct::LibertyOrigin::written);
  const ct::KitCell cell = liberty.cell("sky130_fd_sc_hd__dfrtp_4");
  ASSERT_TRUE(cell.has_ff);
  EXPECT_EQ(cell.ff.state_variable, "IQ");
  EXPECT_EQ(cell.ff.inverted_variable, "IQ_N");
  EXPECT_EQ(cell.ff.clocked_on, "CLK");
  EXPECT_EQ(cell.ff.next_state, "D");
  EXPECT_EQ(cell.ff.clear, "!RESET_B");
  EXPECT_TRUE(cell.pin("CLK").clock);
}

TEST(LibertyKitReader, FlopWithoutClearReads) {
  const ct::KitCell cell = read_flop(flop_ff);
  EXPECT_TRUE(cell.has_ff);
  EXPECT_TRUE(cell.ff.clear.empty());
}

TEST(LibertyKitReader, CellWithoutFfGroupIsNoFlop) {
  EXPECT_FALSE(read_sized("0.01, 0.1", "\"1, 2\", \"3, 4\"").has_ff);
}

TEST(LibertyKitReader, FfGroupWithoutClockedOnFails) {
  ct::test::expect_error([] { read_flop("    ff (\"IQ\", \"IQ_N\") { next_state : \"D\"; }\n"); },
                         "ff (IQ) has no clocked_on");
  ct::test::expect_error([] { read_flop("    ff (\"IQ\", \"IQ_N\") { clocked_on : \"CLK\"; }\n"); },
                         "ff (IQ) has no next_state");
}

TEST(LibertyKitReader, FfGroupWithOneVariableFails) {
  ct::test::expect_error([] { read_flop("    ff (\"IQ\") { clocked_on : \"CLK\"; next_state : \"D\"; }\n"); },
                         "cell flop: ff group does not name its two state variables");
}

TEST(LibertyKitReader, SecondFfGroupFails) {
  ct::test::expect_error([] { read_flop(flop_ff + flop_ff); }, "cell flop has a second ff group");
}

// ---------------------------------------------------------------------------
// Constraint groups of input pins
// ---------------------------------------------------------------------------

TEST(LibertyKitReader, SetupAndHoldOfDfrtp4) {
  const ct::KitCell cell = typical_kit().cell("sky130_fd_sc_hd__dfrtp_4");
  const ct::KitConstraint& setup = cell.constraint("D", "CLK", "setup_rising");
  ASSERT_TRUE(setup.rise_constraint && setup.fall_constraint);
  EXPECT_DOUBLE_EQ(setup.rise_constraint->at(0, 0), 0.0605937);
  EXPECT_DOUBLE_EQ(setup.fall_constraint->at(0, 0), 0.1069805);
  // Off the diagonal: row 0 is the fastest related_pin_transition
  EXPECT_DOUBLE_EQ(setup.rise_constraint->at(0, 1), 0.1759421);
  EXPECT_DOUBLE_EQ(setup.rise_constraint->at(1, 0), -0.0132507);
  for (const auto* index : {&setup.rise_constraint->index_1, &setup.rise_constraint->index_2,
                            &setup.fall_constraint->index_1, &setup.fall_constraint->index_2})
    EXPECT_EQ(*index, (std::vector<double>{0.01, 0.5, 1.5}));
  ASSERT_TRUE(setup.violation_delay_degrade_pct);
  EXPECT_DOUBLE_EQ(*setup.violation_delay_degrade_pct, 10.0);

  const ct::KitConstraint& hold = cell.constraint("D", "CLK", "hold_rising");
  ASSERT_TRUE(hold.rise_constraint && hold.fall_constraint);
  EXPECT_DOUBLE_EQ(hold.rise_constraint->at(0, 0), -0.0321797);
  EXPECT_DOUBLE_EQ(hold.fall_constraint->at(0, 2), -0.4848490);
  EXPECT_DOUBLE_EQ(hold.violation_delay_degrade_pct.value_or(0), 10.0);

  // RESET_B carries recovery and removal; the min_pulse_width groups stay unread
  EXPECT_TRUE(cell.constraint("RESET_B", "CLK", "recovery_rising").rise_constraint);
  EXPECT_TRUE(cell.constraint("RESET_B", "CLK", "removal_rising").rise_constraint);
  EXPECT_EQ(cell.constraints.size(), 4u);
}

TEST(LibertyKitReader, DataPinGroupsOfEnableAndScanFlops) {
  for (const char* name : {"sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__sdfxtp_1"}) {
    const ct::KitCell cell = typical_kit().cell(name);
    for (const char* timing_type : {"setup_rising", "hold_rising"}) {
      const ct::KitConstraint& group = cell.constraint("D", "CLK", timing_type);
      EXPECT_TRUE(group.rise_constraint && group.fall_constraint) << name << " " << timing_type;
      EXPECT_EQ(group.violation_delay_degrade_pct.value_or(0), 10.0) << name << " " << timing_type;
    }
  }
  EXPECT_TRUE(typical_kit().cell("sky130_fd_sc_hd__a21oi_2").constraints.empty());
}

TEST(LibertyKitReader, MissingConstraintGroupFails) {
  const ct::KitCell cell = typical_kit().cell("sky130_fd_sc_hd__dfrtp_4");
  ct::test::expect_error([&] { cell.constraint("D", "CLK", "setup_falling"); },
                         "kit cell sky130_fd_sc_hd__dfrtp_4 pin D has no setup_falling group of related_pin CLK");
  ct::test::expect_error([&] { cell.constraint("D", "RESET_B", "setup_rising"); },
                         "pin D has no setup_rising group of related_pin RESET_B");
  ct::test::expect_error([&] { cell.constraint("CLK", "CLK", "min_pulse_width"); },
                         "pin CLK has no min_pulse_width group of related_pin CLK");
}

namespace {

// A flop of our own with unequal axes (2 related_pin_transition x 3
// constrained_pin_transition), so that a transposed read cannot pass
const char* const constraint_templates = R"(
  lu_table_template (vio_2_3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  lu_table_template (vio_swapped) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2");
  }
  lu_table_template (mpw_2) {
    variable_1 : related_pin_transition;
    index_1 ("1, 2");
  }
)";

const std::string setup_rise_values = R"("0.11, 0.12, 0.13", "0.21, 0.22, 0.23")";

std::string table_text(const std::string& table, const std::string& layout, const std::string& values) {
  return "        " + table + " (" + layout + R"() { index_1 ("0.02, 0.4"); index_2 ("0.03, 0.6, 1.2"); values ()" +
         values + "); }\n";
}

std::string setup_group(const std::string& tables) {
  return "      timing () {\n        related_pin : \"CLK\";\n        timing_type : setup_rising;\n"
         "        violation_delay_degrade_pct : 12.5;\n" +
         tables + "      }\n";
}

const std::string hold_group = "      timing () {\n        related_pin : \"CLK\";\n        timing_type : hold_rising;\n" +
                               table_text("rise_constraint", "vio_2_3", R"("-0.01, -0.02, -0.03", "-0.04, -0.05, -0.06")") +
                               "      }\n";

// The clock's min_pulse_width group names no defined template; it is never read
ct::KitCell read_constrained_flop(const std::string& d_groups) {
  std::string text = header_text;
  text.insert(text.rfind('}'), std::string(constraint_templates) + "\n  cell (flop) {\n    area : 1;\n" + flop_ff +
                                   "    pin (CLK) {\n      direction : input;\n      clock : true;\n"
                                   "      timing () {\n        related_pin : \"CLK\";\n"
                                   "        timing_type : min_pulse_width;\n"
                                   "        rise_constraint (undefined_template) { index_1 (\"0.02\"); values (\"0.3\"); }\n"
                                   "      }\n    }\n"
                                   "    pin (D) {\n      direction : input;\n" +
                                   d_groups +
                                   "    }\n"
                                   "    pin (Q) { direction : output; function : \"IQ\"; }\n  }\n");
  return ct::read_kit_cell(ct::parse_liberty(text, "made_up.lib"), "flop", "made_up.lib");
}

const std::string both_tables = table_text("rise_constraint", "vio_2_3", setup_rise_values) +
                                table_text("fall_constraint", "vio_2_3", R"("0.31, 0.32, 0.33", "0.41, 0.42, 0.43")");

}  // namespace

TEST(LibertyKitReader, MadeUpConstraintGroupsRead) {
  const ct::KitCell cell = read_constrained_flop(setup_group(both_tables) + hold_group);
  ASSERT_EQ(cell.constraints.size(), 2u);
  const ct::KitConstraint& setup = cell.constraint("D", "CLK", "setup_rising");
  ASSERT_TRUE(setup.rise_constraint && setup.fall_constraint);
  EXPECT_EQ(setup.rise_constraint->index_1, (std::vector<double>{0.02, 0.4}));
  EXPECT_EQ(setup.rise_constraint->index_2, (std::vector<double>{0.03, 0.6, 1.2}));
  EXPECT_DOUBLE_EQ(setup.rise_constraint->at(0, 2), 0.13);
  EXPECT_DOUBLE_EQ(setup.rise_constraint->at(1, 0), 0.21);
  EXPECT_DOUBLE_EQ(setup.fall_constraint->at(1, 2), 0.43);
  EXPECT_DOUBLE_EQ(setup.violation_delay_degrade_pct.value_or(0), 12.5);

  // No violation_delay_degrade_pct and no fall_constraint: both absent
  const ct::KitConstraint& hold = cell.constraint("D", "CLK", "hold_rising");
  EXPECT_FALSE(hold.violation_delay_degrade_pct);
  EXPECT_FALSE(hold.fall_constraint);
  ASSERT_TRUE(hold.rise_constraint);
  EXPECT_DOUBLE_EQ(hold.rise_constraint->at(1, 1), -0.05);
}

TEST(LibertyKitReader, TwoMatchingConstraintGroupsFail) {
  const ct::KitCell cell = read_constrained_flop(setup_group(both_tables) + setup_group(both_tables));
  ct::test::expect_error([&] { cell.constraint("D", "CLK", "setup_rising"); },
                         "kit cell flop pin D has two setup_rising groups of related_pin CLK");
}

TEST(LibertyKitReader, ConstraintRowOfWrongLengthFails) {
  ct::test::expect_error(
      [] {
        read_constrained_flop(setup_group(table_text("rise_constraint", "vio_2_3", R"("0.11, 0.12", "0.21, 0.22")")));
      },
      "rise_constraint row has 2 values, index_2 has 3");
  ct::test::expect_error(
      [] {
        read_constrained_flop(
            setup_group(table_text("fall_constraint", "vio_2_3", R"("0.11, 0.12, 0.13", "0.21, 0.22, 0.23, 0.24")")));
      },
      "fall_constraint row has 4 values, index_2 has 3");
}

TEST(LibertyKitReader, ConstraintTemplateOfOtherOrderFails) {
  ct::test::expect_error(
      [] { read_constrained_flop(setup_group(table_text("rise_constraint", "vio_swapped", setup_rise_values))); },
      "cell flop pin D setup_rising of related_pin CLK: rise_constraint template \"vio_swapped\" has variable_1 "
      "\"constrained_pin_transition\" and variable_2 \"related_pin_transition\"");
  // A one-axis template is no constraint template of two transitions either
  ct::test::expect_error(
      [] { read_constrained_flop(hold_group + setup_group(table_text("fall_constraint", "mpw_2", setup_rise_values))); },
      "fall_constraint template \"mpw_2\" has variable_1 \"related_pin_transition\" and variable_2 \"\"");
}

TEST(LibertyKitReader, ConstraintTemplateMissingFails) {
  ct::test::expect_error(
      [] { read_constrained_flop(setup_group(table_text("rise_constraint", "vio_3_3_1", setup_rise_values))); },
      "rise_constraint names template \"vio_3_3_1\", which the library does not define");
}

TEST(LibertyKitReader, ConstraintGroupWithoutOneTableFails) {
  ct::test::expect_error([] { read_constrained_flop(setup_group("")); },
                         "cell flop pin D setup_rising of related_pin CLK has neither rise_constraint nor fall_constraint");
  ct::test::expect_error([] { read_constrained_flop(setup_group(both_tables + both_tables)); },
                         "setup_rising of related_pin CLK has a second rise_constraint");
}
