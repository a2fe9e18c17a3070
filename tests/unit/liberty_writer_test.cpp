// ---------------------------------------------------------------------------
// liberty_writer_test.cpp - Liberty writer and its round trip
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "core/types.h"
#include "liberty/kit_reader.h"
#include "liberty/parser.h"
#include "liberty/writer.h"
#include "test_support.h"

using ct::test::kit_lib;
using ct::test::read_text;

namespace {

// The shared made-up header, with the kit's driver waveform
ct::LibertyHeader made_up_header() {
  ct::LibertyHeader header = ct::test::made_up_header();
  header.driver_waveform_name = "ramp";
  return header;
}

ct::Corner typical_corner() {
  ct::Corner corner;
  corner.name = "tt_025C_1v80";
  corner.process = "tt";
  corner.vdd_v = 1.8;
  corner.temperature_c = 25;
  return corner;
}

// Made-up delays that grow with slew and load; none comes from a shipped table
ct::Table2D made_up_table(const ct::Grid& grid, double intrinsic_ns, double ns_per_pf) {
  ct::Table2D table{grid.input_transition_ns, grid.output_load_pf, {}};
  for (double slew_ns : grid.input_transition_ns)
    for (double load_pf : grid.output_load_pf)
      table.values.push_back(intrinsic_ns + 0.25 * slew_ns + ns_per_pf * load_pf);
  return table;
}

ct::TimingGroup made_up_timing(const std::string& related_pin, const ct::Grid& grid,
                               double intrinsic_ns) {
  ct::TimingGroup timing;
  timing.related_pin = related_pin;
  timing.timing_sense = ct::TimingSense::negative_unate;
  timing.tables["cell_rise"] = made_up_table(grid, intrinsic_ns, 8.0);
  timing.tables["cell_fall"] = made_up_table(grid, intrinsic_ns * 0.5, 4.0);
  timing.tables["rise_transition"] = made_up_table(grid, 0.02, 11.0);
  timing.tables["fall_transition"] = made_up_table(grid, 0.01, 6.0);
  return timing;
}

ct::CellModel made_up_a21oi_2(const ct::Grid& grid) {
  ct::CellModel cell;
  cell.name = "sky130_fd_sc_hd__a21oi_2";
  cell.area_um2 = 10.0;  // made up, as the tables are
  cell.pg_pins = {{"VGND", "primary_ground", "VGND"}, {"VNB", "pwell", "VNB"},
                  {"VPB", "nwell", "VPB"}, {"VPWR", "primary_power", "VPWR"}};
  for (const char* name : {"A1", "A2", "B1"}) {
    ct::PinModel pin;
    pin.name = name;
    pin.direction = "input";
    pin.max_transition_ns = grid.input_transition_ns.back();
    pin.rise_capacitance_pf = 0.0024;  // made up, rise and fall apart
    pin.fall_capacitance_pf = 0.0022;
    pin.capacitance_pf = 0.0023;
    cell.pins.push_back(pin);
  }
  ct::PinModel output;
  output.name = "Y";
  output.direction = "output";
  output.function = "(!A1&!B1) | (!A2&!B1)";
  output.max_transition_ns = grid.input_transition_ns.back();
  output.max_capacitance_pf = grid.output_load_pf.back();
  output.timing.push_back(made_up_timing("A1", grid, 0.05));
  ct::TimingGroup when_group = made_up_timing("A1", grid, 0.06);
  when_group.when = "A2&!B1";
  when_group.sdf_cond = "A2 == 1'b1 && B1 == 1'b0";
  output.timing.push_back(when_group);
  output.timing.push_back(made_up_timing("A2", grid, 0.055));
  output.timing.push_back(made_up_timing("B1", grid, 0.04));
  cell.pins.push_back(output);
  return cell;
}

ct::CellModel small_cell() {
  ct::Grid grid{{0.01, 0.1}, {0.0005, 0.002, 0.01}};
  ct::CellModel cell;
  cell.name = "demo_inv";
  cell.area_um2 = 3.75;
  cell.pg_pins = {{"VPWR", "primary_power", ""}, {"VGND", "primary_ground", ""}};
  ct::PinModel input;
  input.name = "A";
  input.direction = "input";
  input.max_transition_ns = 1.5;
  input.rise_capacitance_pf = 0.0016;
  input.fall_capacitance_pf = 0.0014;
  input.capacitance_pf = 0.0015;
  ct::PinModel output;
  output.name = "Y";
  output.direction = "output";
  output.function = "!A";
  output.max_transition_ns = 1.5;
  output.max_capacitance_pf = 0.01;
  output.timing.push_back(made_up_timing("A", grid, 0.0123456789));
  cell.pins = {input, output};
  return cell;
}

std::string printed(const ct::CellModel& cell) {
  std::ostringstream out;
  ct::print_liberty(out,
                    ct::liberty_library("demo_lib", made_up_header(), typical_corner(), {cell}),
                    "command: unit test\ndate: none");
  return out.str();
}

}  // namespace

TEST(LibertyWriter, RoundTripKeepsTables) {
  ct::CellModel cell = small_cell();
  std::string text = printed(cell);
  ct::LibertyGroup library = ct::parse_liberty(text, "written.lib");
  ct::KitCell back = ct::read_kit_cell(library, "demo_inv", "written.lib");
  EXPECT_DOUBLE_EQ(back.area_um2, 3.75);
  ASSERT_EQ(back.pins.size(), 2u);
  EXPECT_EQ(back.pin("Y").function, "!A");
  EXPECT_DOUBLE_EQ(back.pin("Y").max_capacitance_pf, 0.01);
  const ct::TimingGroup& original = cell.pins[1].timing[0];
  const ct::TimingGroup& read = back.timing("Y", "A", ct::TimingSense::negative_unate, "");
  ASSERT_EQ(read.tables.size(), 4u);
  for (const auto& [name, table] : original.tables) {
    const ct::Table2D& table_back = read.tables.at(name);
    EXPECT_EQ(table_back.index_1, table.index_1) << name;
    EXPECT_EQ(table_back.index_2, table.index_2) << name;
    ASSERT_EQ(table_back.values.size(), table.values.size()) << name;
    for (std::size_t i = 0; i < table.values.size(); ++i)
      EXPECT_NEAR(table_back.values[i], table.values[i], 1e-7 * std::abs(table.values[i]))
          << name << " " << i;
  }
}

TEST(LibertyWriter, LibraryHeaderAndTemplates) {
  std::string text = printed(small_cell());
  EXPECT_EQ(text.rfind("/*\n * Written by celltiming.\n * command: unit test\n", 0), 0u);
  ct::LibertyGroup library = ct::parse_liberty(text, "written.lib");
  EXPECT_EQ(library.name(), "demo_lib");
  EXPECT_EQ(library.find_attribute("delay_model")->values[0].text, "table_lookup");
  EXPECT_EQ(library.find_attribute("time_unit")->values[0].text, "1ns");
  EXPECT_EQ(library.find_attribute("slew_upper_threshold_pct_fall")->values[0].text, "80");
  EXPECT_EQ(library.find_attribute("nom_voltage")->values[0].text, "1.8");
  EXPECT_EQ(library.find_attribute("default_operating_conditions")->values[0].text,
            "tt_025C_1v80");
  const ct::LibertyGroup* conditions = library.find_group("operating_conditions", "tt_025C_1v80");
  ASSERT_NE(conditions, nullptr);
  EXPECT_EQ(conditions->find_attribute("process")->values[0].text, "1");
  EXPECT_EQ(conditions->find_attribute("voltage")->values[0].text, "1.8");
  EXPECT_EQ(conditions->find_attribute("temperature")->values[0].text, "25");
  int maps = 0;
  for (const auto& attribute : library.attributes)
    if (attribute.name == "voltage_map") {
      ++maps;
      EXPECT_EQ(attribute.values[1].text, attribute.values[0].text == "VPWR" ? "1.8" : "0");
    }
  EXPECT_EQ(maps, 2);
  const ct::LibertyGroup* table_template =
      library.find_group("lu_table_template", "delay_template_2x3");
  ASSERT_NE(table_template, nullptr);
  EXPECT_EQ(table_template->find_attribute("variable_1")->values[0].text, "input_net_transition");
  EXPECT_EQ(table_template->find_attribute("variable_2")->values[0].text,
            "total_output_net_capacitance");
  EXPECT_EQ(table_template->find_attribute("index_2")->values[0].text, "1, 2, 3");
}

TEST(LibertyWriter, BadModelsFail) {
  ct::CellModel cell = small_cell();
  ct::CellModel short_values = cell;
  short_values.pins[1].timing[0].tables["cell_rise"].values.pop_back();
  EXPECT_THROW(printed(short_values), ct::Error);
  ct::CellModel falling_index = cell;
  falling_index.pins[1].timing[0].tables["cell_fall"].index_2 = {0.01, 0.002, 0.0005};
  EXPECT_THROW(printed(falling_index), ct::Error);
  ct::CellModel unknown_table = cell;
  unknown_table.pins[1].timing[0].tables["rise_power"] =
      unknown_table.pins[1].timing[0].tables["cell_rise"];
  EXPECT_THROW(printed(unknown_table), ct::Error);
  ct::CellModel no_load_limit = cell;
  no_load_limit.pins[1].max_capacitance_pf = 0;
  EXPECT_THROW(printed(no_load_limit), ct::Error);
  ct::CellModel no_slew_limit = cell;
  no_slew_limit.pins[0].max_transition_ns = 0;
  EXPECT_THROW(printed(no_slew_limit), ct::Error);
  for (double ct::PinModel::*capacitance : {&ct::PinModel::capacitance_pf, &ct::PinModel::rise_capacitance_pf,
                                            &ct::PinModel::fall_capacitance_pf}) {
    ct::CellModel no_capacitance = cell;
    no_capacitance.pins[0].*capacitance = 0;
    EXPECT_THROW(printed(no_capacitance), ct::Error);
  }
  ct::CellModel odd_pg = cell;
  odd_pg.pg_pins[0].pg_type = "backup_power";
  EXPECT_THROW(printed(odd_pg), ct::Error);
  ct::CellModel not_finite = cell;
  not_finite.pins[1].timing[0].tables["cell_rise"].values[0] = std::nan("");
  EXPECT_THROW(printed(not_finite), ct::Error);
  EXPECT_THROW(ct::liberty_library("", made_up_header(), typical_corner(), {cell}), ct::Error);
  EXPECT_THROW(ct::liberty_library("demo", made_up_header(), typical_corner(), {}), ct::Error);
  std::ostringstream out;
  EXPECT_THROW(ct::print_liberty(out, ct::liberty_library("demo", made_up_header(),
                                                          typical_corner(), {cell}),
                                 "closes */ early"),
               ct::Error);
}

TEST(LibertyWriter, InputCapacitancesRiseAndFallApart) {
  const std::string text = printed(small_cell());
  EXPECT_NE(text.find("capacitance : 0.0015;"), std::string::npos) << text;
  EXPECT_NE(text.find("rise_capacitance : 0.0016;"), std::string::npos) << text;
  EXPECT_NE(text.find("fall_capacitance : 0.0014;"), std::string::npos) << text;
}

TEST(LibertyWriter, NumbersKeepEightDigits) {
  EXPECT_EQ(ct::liberty_number_text(0.00126022), "0.00126022");
  EXPECT_EQ(ct::liberty_number_text(0.1281838), "0.1281838");
  EXPECT_EQ(ct::liberty_number_text(1.0), "1");
  EXPECT_EQ(ct::liberty_number_text(-40.0), "-40");
}

// The case file that sta/check_read.sh reads in CTest is this writer's output;
// CT_WRITE_LIBERTY_CASES=1 rewrites it.
TEST(LibertyWriter, CaseFileIsWriterOutput) {
  ct::KitLiberty kit(kit_lib("tt_025C_1v80"));
  ct::CellModel cell = made_up_a21oi_2(kit.cell("sky130_fd_sc_hd__a21oi_2").grid("Y", "A1"));
  std::ostringstream out;
  ct::print_liberty(out,
                    ct::liberty_library("celltiming_case_tt_025C_1v80", kit.header(),
                                        typical_corner(), {cell}),
                    "command: liberty_writer_test LibertyWriter.CaseFileIsWriterOutput\n"
                    "tables: made up from slew and load, not measured");
  const std::string path = CT_SOURCE_DIR "/tests/cases/liberty/writer_a21oi_2.lib";
  if (std::getenv("CT_WRITE_LIBERTY_CASES")) {
    std::ofstream(path, std::ios::binary) << out.str();
  }
  EXPECT_EQ(read_text(path), out.str());
}

namespace {

// A made-up flop with the kit's pins and ff group of `cell`; the rising_edge
// and clear tables grow with slew and load and none comes from a table
ct::CellModel made_up_flop(const std::string& cell_name, const std::vector<std::string>& inputs,
                           const std::string& next_state, const std::string& clear, const ct::Grid& grid) {
  ct::CellModel cell;
  cell.name = cell_name;
  cell.area_um2 = 25.0;
  cell.pg_pins = {{"VGND", "primary_ground", "VGND"}, {"VNB", "pwell", "VNB"},
                  {"VPB", "nwell", "VPB"}, {"VPWR", "primary_power", "VPWR"}};
  cell.has_ff = true;
  cell.ff.clocked_on = "CLK";
  cell.ff.next_state = next_state;
  cell.ff.clear = clear;
  for (const std::string& name : inputs) {
    ct::PinModel pin;
    pin.name = name;
    pin.direction = "input";
    pin.clock = name == "CLK";
    pin.max_transition_ns = grid.input_transition_ns.back();
    pin.rise_capacitance_pf = 0.0019;
    pin.fall_capacitance_pf = 0.0017;
    pin.capacitance_pf = 0.0018;
    if (name == "D") {
      // Setup and hold on their own related_pin_transition x constrained_pin_transition grid
      const ct::Grid constraint_grid{{0.01, 0.5, 1.5}, {0.01, 0.5, 1.5}};
      for (const char* timing_type : {"setup_rising", "hold_rising"}) {
        ct::TimingGroup constraint;
        constraint.related_pin = "CLK";
        constraint.timing_type = timing_type;
        const double sign = std::string(timing_type) == "setup_rising" ? 1.0 : -1.0;
        constraint.tables["rise_constraint"] = made_up_table(constraint_grid, sign * 0.06, 0.02);
        constraint.tables["fall_constraint"] = made_up_table(constraint_grid, sign * 0.1, 0.03);
        pin.timing.push_back(constraint);
      }
    }
    cell.pins.push_back(pin);
  }
  ct::PinModel output;
  output.name = "Q";
  output.direction = "output";
  output.function = "IQ";
  output.max_transition_ns = grid.input_transition_ns.back();
  output.max_capacitance_pf = grid.output_load_pf.back();
  ct::TimingGroup clocked = made_up_timing("CLK", grid, 0.35);
  clocked.timing_sense = ct::TimingSense::non_unate;
  clocked.timing_type = "rising_edge";
  output.timing.push_back(clocked);
  if (!clear.empty()) {
    ct::TimingGroup cleared;
    cleared.related_pin = "RESET_B";
    cleared.timing_sense = ct::TimingSense::positive_unate;
    cleared.timing_type = "clear";
    cleared.tables["cell_fall"] = made_up_table(grid, 0.3, 4.0);
    cleared.tables["fall_transition"] = made_up_table(grid, 0.03, 6.0);
    output.timing.push_back(cleared);
  }
  cell.pins.push_back(output);
  return cell;
}

struct FlopCase {
  const char* cell;
  std::vector<std::string> inputs;
  const char* next_state;
  const char* clear;
};

const FlopCase flop_cases[] = {
    {"sky130_fd_sc_hd__dfrtp_4", {"CLK", "D", "RESET_B"}, "D", "!RESET_B"},
    {"sky130_fd_sc_hd__edfxtp_1", {"CLK", "D", "DE"}, "(D&DE) | (IQ&!DE)", ""},
    {"sky130_fd_sc_hd__sdfxtp_1", {"CLK", "D", "SCD", "SCE"}, "(D&!SCE) | (SCD&SCE)", ""}};

}  // namespace

TEST(LibertyWriter, FfGroupOfEachNextState) {
  const ct::Grid grid{{0.01, 0.5, 1.5}, {0.0005, 0.01, 0.1}};
  for (const FlopCase& flop : flop_cases) {
    const std::string text = printed(made_up_flop(flop.cell, flop.inputs, flop.next_state, flop.clear, grid));
    const std::string ff = std::string("ff (\"IQ\", \"IQ_N\") {\n") + "      clocked_on : \"CLK\";\n" +
                           "      next_state : \"" + flop.next_state + "\";\n";
    EXPECT_NE(text.find(ff), std::string::npos) << text;
    EXPECT_EQ(text.find("clear :") != std::string::npos, std::string(flop.clear) != "") << flop.cell;
    EXPECT_NE(text.find("clock : true;"), std::string::npos) << flop.cell;
    EXPECT_NE(text.find("timing_type : rising_edge;"), std::string::npos) << flop.cell;
    EXPECT_NE(text.find("timing_sense : non_unate;"), std::string::npos) << flop.cell;
  }
  const std::string dfrtp = printed(made_up_flop("sky130_fd_sc_hd__dfrtp_4", {"CLK", "D", "RESET_B"}, "D", "!RESET_B", grid));
  EXPECT_NE(dfrtp.find("clear : \"!RESET_B\";"), std::string::npos) << dfrtp;
  EXPECT_NE(dfrtp.find("timing_type : clear;"), std::string::npos) << dfrtp;
}

// setup_rising and hold_rising groups on D: no timing_sense, their tables on
// a constraint template of their own
TEST(LibertyWriter, ConstraintGroupsOnTheDataPin) {
  const ct::Grid grid{{0.01, 0.5, 1.5}, {0.0005, 0.01, 0.1}};
  const std::string text = printed(made_up_flop("sky130_fd_sc_hd__dfrtp_4", {"CLK", "D", "RESET_B"}, "D", "!RESET_B", grid));
  const std::size_t setup = text.find("timing_type : setup_rising;");
  ASSERT_NE(setup, std::string::npos) << text;
  EXPECT_NE(text.find("timing_type : hold_rising;"), std::string::npos) << text;
  const std::size_t group = text.rfind("timing () {", setup);
  EXPECT_EQ(text.substr(group, setup - group).find("timing_sense"), std::string::npos) << text.substr(group, setup - group);
  EXPECT_NE(text.find("rise_constraint (constraint_template_3x3) {"), std::string::npos) << text;
  EXPECT_NE(text.find("fall_constraint (constraint_template_3x3) {"), std::string::npos) << text;
  EXPECT_NE(text.find("lu_table_template (constraint_template_3x3) {\n    variable_1 : related_pin_transition;\n"
                      "    variable_2 : constrained_pin_transition;"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("lu_table_template (delay_template_3x3) {\n    variable_1 : input_net_transition;"),
            std::string::npos)
      << text;
}

TEST(LibertyWriter, ConstraintGroupsOutOfPlaceFail) {
  const ct::Grid grid{{0.01, 0.5}, {0.0005, 0.01}};
  const ct::CellModel cell = made_up_flop("sky130_fd_sc_hd__dfrtp_4", {"CLK", "D", "RESET_B"}, "D", "!RESET_B", grid);
  auto pin_of = [](ct::CellModel& model, const std::string& name) -> ct::PinModel& {
    for (auto& pin : model.pins)
      if (pin.name == name) return pin;
    throw ct::Error("no pin " + name);
  };
  ct::CellModel on_output = cell;
  pin_of(on_output, "Q").timing.push_back(pin_of(on_output, "D").timing.front());
  ct::test::expect_error([&] { printed(on_output); }, "a setup_rising group on an output");
  ct::CellModel delay_on_input = cell;
  pin_of(delay_on_input, "D").timing.push_back(pin_of(delay_on_input, "Q").timing.front());
  ct::test::expect_error([&] { printed(delay_on_input); }, "a rising_edge group on an input");
  ct::CellModel wrong_table = cell;
  pin_of(wrong_table, "D").timing.front().tables["cell_rise"] = pin_of(wrong_table, "D").timing.front().tables.at("rise_constraint");
  ct::test::expect_error([&] { printed(wrong_table); }, "holds a table other than rise_constraint and fall_constraint");
}

TEST(LibertyWriter, FfGroupWithoutItsFunctionsFails) {
  const ct::Grid grid{{0.01, 0.5}, {0.0005, 0.01}};
  ct::CellModel cell = made_up_flop("sky130_fd_sc_hd__dfrtp_4", {"CLK", "D", "RESET_B"}, "D", "!RESET_B", grid);
  ct::CellModel no_next_state = cell;
  no_next_state.ff.next_state.clear();
  EXPECT_THROW(printed(no_next_state), ct::Error);
  ct::CellModel no_clock = cell;
  no_clock.ff.clocked_on.clear();
  EXPECT_THROW(printed(no_clock), ct::Error);
}

// The flop case files that sta/check_read.sh reads in CTest are this
// writer's output; CT_WRITE_LIBERTY_CASES=1 rewrites them
TEST(LibertyWriter, FlopCaseFilesAreWriterOutput) {
  ct::KitLiberty kit(kit_lib("tt_025C_1v80"));
  for (const FlopCase& flop : flop_cases) {
    const ct::Grid grid = kit.cell(flop.cell).grid("Q", "CLK");
    std::ostringstream out;
    ct::print_liberty(out,
                      ct::liberty_library("celltiming_case_tt_025C_1v80", kit.header(), typical_corner(),
                                          {made_up_flop(flop.cell, flop.inputs, flop.next_state, flop.clear, grid)}),
                      "command: liberty_writer_test LibertyWriter.FlopCaseFilesAreWriterOutput\n"
                      "tables: made up from slew and load, not measured");
    const std::string short_name = std::string(flop.cell).substr(std::string("sky130_fd_sc_hd__").size());
    const std::string path = CT_SOURCE_DIR "/tests/cases/liberty/writer_" + short_name + ".lib";
    if (std::getenv("CT_WRITE_LIBERTY_CASES")) std::ofstream(path, std::ios::binary) << out.str();
    EXPECT_EQ(read_text(path), out.str()) << path;
  }
}
