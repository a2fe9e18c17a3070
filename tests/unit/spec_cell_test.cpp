// ---------------------------------------------------------------------------
// spec_cell_test.cpp - reader of spec/cells/CELL.toml
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>
#include <tuple>
#include <vector>

#include "core/types.h"
#include "logic/arcs.h"
#include "spec/cell_spec.h"
#include "test_support.h"

using ct::test::failure_of;

namespace {

std::string project_file(const std::string& cell) {
  return std::string(CT_SOURCE_DIR) + "/spec/cells/sky130_fd_sc_hd__" + cell + ".toml";
}
const std::string a21oi_file = project_file("a21oi_2");
std::string case_file(const std::string& name) { return std::string(CT_SOURCE_DIR) + "/tests/cases/spec/" + name; }

}  // namespace

TEST(SpecCell, ProjectFile) {
  ct::CellSpec cell = ct::read_cell_spec({a21oi_file});
  EXPECT_EQ(cell.name, "sky130_fd_sc_hd__a21oi_2");
  ASSERT_EQ(cell.pg_pins.size(), 4u);
  EXPECT_EQ(cell.pg_pins[0].name, "VPWR");
  EXPECT_EQ(cell.pg_pins[0].pg_type, "primary_power");
  EXPECT_EQ(cell.pg_pins[1].name, "VGND");
  EXPECT_EQ(cell.pg_pins[1].pg_type, "primary_ground");
  EXPECT_EQ(cell.pg_pins[2].pg_type, "nwell");
  EXPECT_EQ(cell.pg_pins[3].pg_type, "pwell");
  ASSERT_EQ(cell.pins.size(), 4u);
  EXPECT_EQ(cell.input_pins(), (std::vector<std::string>{"A1", "A2", "B1"}));
  EXPECT_EQ(cell.pins[3].name, "Y");
  EXPECT_EQ(cell.pins[3].direction, "output");
  EXPECT_EQ(cell.pins[3].function, "(!A1&!B1) | (!A2&!B1)");
  EXPECT_EQ(cell.pins[0].function, "");
}

TEST(SpecCell, ProjectFileArcs) {
  ct::CellSpec cell = ct::read_cell_spec({a21oi_file});
  auto groups = ct::enumerate_arcs("Y", ct::Function(cell.pins[3].function), cell.input_pins());
  ASSERT_EQ(groups.size(), 3u);
  EXPECT_EQ(groups[2].states.size(), 3u);
}

TEST(SpecCell, TwoOutputs) {
  ct::CellSpec cell = ct::read_cell_spec({project_file("fa_1")});
  EXPECT_EQ(cell.input_pins(), (std::vector<std::string>{"A", "B", "CIN"}));
  ASSERT_EQ(cell.pins.size(), 5u);
  EXPECT_EQ(cell.pins[3].name, "COUT");
  EXPECT_EQ(cell.pins[4].name, "SUM");
  ct::CellSpec mux = ct::read_cell_spec({project_file("mux2_8")});
  EXPECT_EQ(mux.pins[3].function, "(A0&!S) | (A1&S)");
}

TEST(SpecCell, LaterFileReplacesPinList) {
  ct::CellSpec cell = ct::read_cell_spec({a21oi_file, case_file("cell_pins_override.toml")});
  ASSERT_EQ(cell.pins.size(), 4u);
  EXPECT_EQ(cell.pins[3].function, "!((A1&A2)|B1)");
  EXPECT_EQ(cell.pg_pins.size(), 4u);  // kept from the first file
}

TEST(SpecCell, BadFilesFail) {
  const std::pair<const char*, const char*> cases[] = {
      {"cell_garbled.toml", "cell_garbled.toml:5:"},
      {"cell_truncated.toml", "cell_truncated.toml:"},
      {"cell_missing_name.toml", "name: missing key"},
      {"cell_unknown_key.toml", "pin #1.capacitance: unknown key"},
      {"cell_wrong_type.toml", "pin #1.direction: expected a string, found an integer"},
      {"cell_bad_direction.toml", "pin #1.direction: \"inout\" is not input or output"},
      {"cell_output_without_function.toml", "pin #2.function: output Y has no function"},
      {"cell_input_with_function.toml", "pin #1.function: input A has a function"},
      {"cell_bad_pg_type.toml", "pg_pin #5.pg_type: \"backup_power\" is not"},
      {"cell_duplicate_pin.toml", "pin #2.name: pin A given twice"},
      {"cell_no_ground.toml", "pg_pin: no pg_pin of pg_type primary_ground"},
      {"cell_function_unknown_pin.toml", "pin #4.function: names pin C1, which is not an input"},
      {"cell_function_names_output.toml", "pin #4.function: names pin Y, which is not an input"},
      {"cell_function_garbled.toml", "pin #4.function: Liberty function \"(!A1 && !B1) | (!A2&!B1)\" at position 7"},
      {"cell_function_truncated.toml", "pin #4.function: Liberty function \"(!A1&!B1) | (!A2&\" at position 18"},
      {"cell_mux2_8_function_garbled.toml", "pin #4.function: Liberty function \"(A0&!S) | (A1&&S)\" at position 15"},
      {"cell_fa_1_function_bad_operator.toml",
       "pin #5.function: Liberty function \"(A&!B&!CIN) | (!A&B&!CIN) ^| (!A&!B&CIN) | (A&B&CIN)\" at position 28"},
      {"cell_absent.toml", "cell_absent.toml: no such file"}};
  for (const auto& [file, expected] : cases) {
    std::string message = failure_of([&] { ct::read_cell_spec({case_file(file)}); });
    EXPECT_NE(message.find(expected), std::string::npos) << file << ": " << message;
    EXPECT_NE(message.find(file), std::string::npos) << file << ": " << message;
  }
}

TEST(SpecCell, NoFileFails) { EXPECT_THROW(ct::read_cell_spec({}), ct::Error); }

TEST(SpecControlFiles, DefaultsThenCellFile) {
  const ct::ControlFiles control = ct::read_control_files(
      {CT_SOURCE_DIR "/spec/defaults.toml", CT_SOURCE_DIR "/spec/cells/sky130_fd_sc_hd__a21oi_2.toml"});
  EXPECT_EQ(control.cell.name, "sky130_fd_sc_hd__a21oi_2");
  EXPECT_EQ(control.defaults.kit.pdk, "sky130A");
  EXPECT_EQ(control.cell.input_pins().size(), 3u);
}

TEST(SpecControlFiles, CellFileAloneFails) {
  EXPECT_THROW(ct::read_control_files({CT_SOURCE_DIR "/spec/cells/sky130_fd_sc_hd__a21oi_2.toml"}), ct::Error);
}

TEST(SpecControlFiles, UnknownKeyInEitherFails) {
  EXPECT_THROW(ct::read_control_files({CT_SOURCE_DIR "/spec/defaults.toml",
                                       CT_SOURCE_DIR "/spec/cells/sky130_fd_sc_hd__a21oi_2.toml",
                                       CT_SOURCE_DIR "/tests/cases/spec/control_unknown_key.toml"}),
               ct::Error);
}

// The control file against the ports of the netlist it is run on
namespace {
const std::vector<std::string> mux2_8_ports = {"A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"};
const std::vector<std::string> fa_1_ports = {"A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"};
}  // namespace

TEST(SpecCellPorts, ProjectFilesMatchTheirPorts) {
  EXPECT_NO_THROW(ct::check_cell_ports(ct::read_cell_spec({project_file("mux2_8")}), mux2_8_ports, "mux2_8.spice"));
  EXPECT_NO_THROW(ct::check_cell_ports(ct::read_cell_spec({project_file("fa_1")}), fa_1_ports, "fa_1.spice"));
}

TEST(SpecCellPorts, FunctionPinTheNetlistLacksFails) {
  const ct::CellSpec cell = ct::read_cell_spec({case_file("cell_mux2_8_pin_not_in_netlist.toml")});
  EXPECT_EQ(failure_of([&] { ct::check_cell_ports(cell, mux2_8_ports, "mux2_8.spice"); }),
            "sky130_fd_sc_hd__mux2_8 against mux2_8.spice: input pin A2 (named by the function of X) is not a port "
            "of the netlist");
}

TEST(SpecCellPorts, PortTheControlFileLacksFails) {
  ct::CellSpec cell = ct::read_cell_spec({project_file("fa_1")});
  cell.pins.pop_back();  // SUM
  EXPECT_EQ(failure_of([&] { ct::check_cell_ports(cell, fa_1_ports, "fa_1.spice"); }),
            "sky130_fd_sc_hd__fa_1 against fa_1.spice: port SUM is neither a pin nor a pg_pin of the control file");
}

TEST(SpecCellPorts, PgPinOrRepeatedPortFails) {
  const ct::CellSpec cell = ct::read_cell_spec({project_file("mux2_8")});
  std::vector<std::string> ports = mux2_8_ports;
  ports.erase(ports.begin() + 5);  // VPB
  EXPECT_NE(failure_of([&] { ct::check_cell_ports(cell, ports, "n"); }).find("pg_pin VPB is not a port"),
            std::string::npos);
  ports = mux2_8_ports;
  ports.push_back("S");
  EXPECT_NE(failure_of([&] { ct::check_cell_ports(cell, ports, "n"); }).find("port S listed twice"), std::string::npos);
}

TEST(SpecCellFlop, ProjectFlopFiles) {
  const ct::CellSpec dfrtp = ct::read_cell_spec({project_file("dfrtp_4")});
  ASSERT_TRUE(dfrtp.has_ff);
  EXPECT_EQ(dfrtp.ff.clocked_on, "CLK");
  EXPECT_EQ(dfrtp.ff.next_state, "D");
  EXPECT_EQ(dfrtp.ff.clear, "!RESET_B");
  EXPECT_TRUE(dfrtp.pins[0].clock);
  EXPECT_FALSE(dfrtp.pins[1].clock);
  const ct::CellSpec edfxtp = ct::read_cell_spec({project_file("edfxtp_1")});
  EXPECT_EQ(edfxtp.ff.next_state, "(D&DE) | (IQ&!DE)");
  EXPECT_TRUE(edfxtp.ff.clear.empty());
  const ct::CellSpec sdfxtp = ct::read_cell_spec({project_file("sdfxtp_1")});
  EXPECT_EQ(sdfxtp.ff.next_state, "(D&!SCE) | (SCD&SCE)");
  EXPECT_FALSE(ct::read_cell_spec({a21oi_file}).has_ff);
}

TEST(SpecCellFlop, BadFlopFilesFail) {
  // Each case is read after the project's control file of the cell it names
  const std::tuple<const char*, const char*, const char*> cases[] = {
      {"edfxtp_1", "cell_ff_next_state_garbled.toml",
       "ff.next_state: Liberty function \"(D&DE) | (IQ&&!DE)\" at position 14"},
      {"sdfxtp_1", "cell_ff_next_state_truncated.toml", "ff.next_state: Liberty function \"(D&!SCE) | (SCD&\""},
      {"dfrtp_4", "cell_ff_next_state_names_clock.toml", "ff.next_state: names the clock CLK"},
      {"dfrtp_4", "cell_ff_next_state_names_output.toml", "ff.next_state: names Q, which is not an input"},
      {"dfrtp_4", "cell_ff_next_state_inverted_state.toml", "ff.next_state: names IQ_N; write it with !IQ"},
      {"dfrtp_4", "cell_ff_clocked_on_data_pin.toml", "ff.clocked_on: \"D\" is not an input pin marked clock = true"},
      {"dfrtp_4", "cell_ff_clear_names_state.toml", "ff.clear: names IQ"},
      {"dfrtp_4", "cell_ff_clear_names_data.toml", "ff.clear: names D, which next_state names too"},
      {"dfrtp_4", "cell_ff_unknown_key.toml", "ff.preset: unknown key"}};
  for (const auto& [cell, file, expected] : cases) {
    std::string message = failure_of([&] { ct::read_cell_spec({project_file(cell), case_file(file)}); });
    EXPECT_NE(message.find(expected), std::string::npos) << file << ": " << message;
  }
  const std::pair<const char*, const char*> whole_files[] = {
      {"cell_clock_without_ff.toml", "pin #1.clock: a clock pin needs the cell's [ff] table"},
      {"cell_ff_missing_next_state.toml", "ff.next_state: missing key"},
      {"cell_ff_clock_not_boolean.toml", "pin #1.clock: expected true or false, found a string"},
      {"cell_ff_second_clock.toml", "ff.clocked_on: pin D is marked clock but the flop is clocked on CLK"},
      {"cell_ff_output_clock.toml", "pin #4.clock: output Q cannot be a clock"},
      {"cell_function_state_without_ff.toml", "pin #4.function: names pin IQ, which is not an input"}};
  for (const auto& [file, expected] : whole_files) {
    std::string message = failure_of([&] { ct::read_cell_spec({case_file(file)}); });
    EXPECT_NE(message.find(expected), std::string::npos) << file << ": " << message;
    EXPECT_NE(message.find(file), std::string::npos) << file << ": " << message;
  }
}

TEST(SpecCellPorts, FlopFilesMatchTheKitPorts) {
  for (const char* cell : {"dfrtp_4", "edfxtp_1", "sdfxtp_1"}) {
    const std::string name = std::string("sky130_fd_sc_hd__") + cell;
    EXPECT_NO_THROW(ct::check_cell_ports(ct::read_cell_spec({project_file(cell)}), ct::test::kit_ports(name), name))
        << cell;
  }
}
