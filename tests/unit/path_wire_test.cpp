// ---------------------------------------------------------------------------
// path_wire_test.cpp - wire RC ladder in SPEF and SPICE
// ---------------------------------------------------------------------------
#include <sys/wait.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include <gtest/gtest.h>

#include "core/types.h"
#include "paths/wire_rc.h"
#include "test_support.h"

using ct::test::expect_error;
using ct::test::read_text;

namespace {

const std::string generator = "written by celltiming paths check, chain2_a21oi_2";

// u1/Y to u2/A2 of tests/cases/paths_reader/chain2_a21oi_2.v
ct::PathWire example_wire(int segments) {
  ct::PathWire wire;
  wire.net = "n1";
  wire.driver_instance = "u1";
  wire.driver_pin = "Y";
  wire.driver_cell = "sky130_fd_sc_hd__a21oi_2";
  wire.load_instance = "u2";
  wire.load_pin = "A2";
  wire.load_cell = "sky130_fd_sc_hd__a21oi_2";
  wire.resistance_ohm = 240;
  wire.capacitance_ff = 12;
  wire.segments = segments;
  return wire;
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) lines.push_back(line);
  return lines;
}

std::vector<std::string> words_of(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> words;
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

// ---------------------------------------------------------------------------
// SPEF and SPICE read back
// ---------------------------------------------------------------------------

struct Resistor {
  std::string from;
  std::string to;
  double resistance_ohm = 0;
};

struct Ladder {
  std::string net;
  double total_ff = 0;
  std::vector<std::string> connections;  // *CONN lines
  std::vector<std::pair<std::string, double>> capacitors_ff;
  std::vector<Resistor> resistors;
};

// *D_NET sections of SPEF text, each entry index checked against its position
std::vector<Ladder> read_spef_ladders(const std::string& text) {
  std::vector<Ladder> ladders;
  std::string section;
  for (const std::string& line : lines_of(text)) {
    const auto words = words_of(line);
    if (words.empty()) continue;
    if (words[0] == "*D_NET") {
      EXPECT_EQ(words.size(), 3u) << line;
      ladders.push_back({words.at(1), std::stod(words.at(2)), {}, {}, {}});
      section = "";
    } else if (words[0] == "*CONN" || words[0] == "*CAP" || words[0] == "*RES") {
      section = words[0];
    } else if (words[0] == "*END") {
      section = "ended";
    } else if (section == "*CONN") {
      ladders.back().connections.push_back(line);
    } else if (section == "*CAP") {
      EXPECT_EQ(words.size(), 3u) << line;
      EXPECT_EQ(std::stoul(words.at(0)), ladders.back().capacitors_ff.size() + 1) << line;
      ladders.back().capacitors_ff.emplace_back(words.at(1), std::stod(words.at(2)));
    } else if (section == "*RES") {
      EXPECT_EQ(words.size(), 4u) << line;
      EXPECT_EQ(std::stoul(words.at(0)), ladders.back().resistors.size() + 1) << line;
      ladders.back().resistors.push_back({words.at(1), words.at(2), std::stod(words.at(3))});
    }
  }
  return ladders;
}

// R and C element lines of SPICE text; capacitors must carry the 'f' suffix
Ladder read_spice_ladder(const std::string& text) {
  Ladder ladder;
  for (const std::string& line : lines_of(text)) {
    const auto words = words_of(line);
    if (words.empty() || words[0][0] == '*') continue;
    EXPECT_EQ(words.size(), 4u) << line;
    if (words[0][0] == 'R') {
      ladder.resistors.push_back({words[1], words[2], std::stod(words[3])});
    } else if (words[0][0] == 'C') {
      EXPECT_EQ(words[2], "0") << line;
      EXPECT_EQ(words[3].back(), 'f') << line;
      ladder.capacitors_ff.emplace_back(words[1], std::stod(words[3].substr(0, words[3].size() - 1)));
    } else {
      ADD_FAILURE() << "unexpected SPICE line: " << line;
    }
  }
  return ladder;
}

double sum_resistance_ohm(const Ladder& ladder) {
  double sum = 0;
  for (const Resistor& resistor : ladder.resistors) sum += resistor.resistance_ohm;
  return sum;
}

double sum_capacitance_ff(const Ladder& ladder) {
  double sum = 0;
  for (const auto& [node, capacitance_ff] : ladder.capacitors_ff) sum += capacitance_ff;
  return sum;
}

// The resistors chain driver to load in order, one capacitor on every node
void expect_chain(const Ladder& ladder, const std::string& driver, const std::string& load, int segments) {
  ASSERT_EQ(ladder.resistors.size(), static_cast<std::size_t>(segments));
  ASSERT_EQ(ladder.capacitors_ff.size(), static_cast<std::size_t>(segments + 1));
  EXPECT_EQ(ladder.resistors.front().from, driver);
  EXPECT_EQ(ladder.resistors.back().to, load);
  for (int k = 1; k < segments; ++k) EXPECT_EQ(ladder.resistors[k].from, ladder.resistors[k - 1].to);
  for (int k = 0; k < segments; ++k) EXPECT_EQ(ladder.capacitors_ff[k].first, ladder.resistors[k].from);
  EXPECT_EQ(ladder.capacitors_ff.back().first, load);
}

// Pi sections: half a segment's capacitance at each end
void expect_pi_values(const Ladder& ladder, const ct::PathWire& wire) {
  const int n = wire.segments;
  for (const Resistor& resistor : ladder.resistors) EXPECT_EQ(resistor.resistance_ohm, wire.resistance_ohm / n);
  for (int k = 0; k <= n; ++k) {
    const double expected_ff = (k == 0 || k == n) ? wire.capacitance_ff / (2.0 * n) : wire.capacitance_ff / n;
    EXPECT_EQ(ladder.capacitors_ff[k].second, expected_ff) << "node " << k;
  }
}

// ---------------------------------------------------------------------------
// OpenSTA
// ---------------------------------------------------------------------------

std::string sta_command() {
  const char* sta = std::getenv("STA");
  return sta ? sta : "sta";
}

bool sta_found() { return std::system(("command -v '" + sta_command() + "' >/dev/null 2>&1").c_str()) == 0; }

struct StaRun {
  int exit_status = -1;
  std::string output;
};

// chain2_a21oi_2.v linked against the committed a21oi_2 Liberty, then the
// SPEF read and net n1 reported
StaRun run_sta(const ct::test::fs::path& folder, const std::string& spef_text) {
  const std::string spef = ct::test::write_text(folder, "chain2.spef", spef_text);
  const std::string script =
      "read_liberty {" CT_SOURCE_DIR "/liberty/sky130_fd_sc_hd__a21oi_2.rc.tt_025C_1v80.lib}\n"
      "read_verilog {" CT_SOURCE_DIR "/tests/cases/paths_reader/chain2_a21oi_2.v}\n"
      "link_design chain2\n"
      "read_spef {" + spef + "}\n"
      "report_parasitic_annotation -report_unannotated\n"
      "report_net -digits 6 n1\n";
  ct::test::write_text(folder, "read_spef.tcl", script);

  const std::string log = (folder / "sta.log").string();
  const std::string command = "cd '" + folder.string() + "' && '" + sta_command() +
                              "' -no_init -no_splash -exit read_spef.tcl >'" + log + "' 2>&1";
  const int status = std::system(command.c_str());
  StaRun run;
  run.exit_status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  run.output = read_text(log);
  return run;
}

// Lines that fail a read: OpenSTA exits 0 after a warning
std::vector<std::string> flagged_lines(const std::string& output) {
  std::vector<std::string> flagged;
  for (const std::string& line : lines_of(output))
    if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos) flagged.push_back(line);
  return flagged;
}

bool lists_driver(const std::string& output, const std::string& pin) {
  for (const std::string& line : lines_of(output))
    if (words_of(line) == std::vector<std::string>{pin}) return true;
  return false;
}

// Wire capacitance of report_net in the Liberty's unit (pF); NaN when absent
double reported_wire_capacitance_pf(const std::string& output) {
  const std::string label = "Wire capacitance:";
  const auto at = output.find(label);
  if (at == std::string::npos) return std::numeric_limits<double>::quiet_NaN();
  return std::stod(output.substr(at + label.size()));
}

class StaReadsSpef : public ct::test::FolderTest {};

}  // namespace

// ---------------------------------------------------------------------------
// SPEF
// ---------------------------------------------------------------------------

TEST(PathWire, SpefHeader) {
  const std::string text = ct::write_spef("chain2", {example_wire(4)}, generator);
  const auto lines = lines_of(text);
  ASSERT_GE(lines.size(), 15u);
  EXPECT_EQ(lines[0], "// " + generator);
  const std::vector<std::string> header = {
      "*SPEF \"IEEE 1481-1998\"", "*DESIGN \"chain2\"", "*DATE \"not dated\"", "*VENDOR \"ironclad_celltiming\"",
      "*PROGRAM \"celltiming\"", "*VERSION \"1.0\"", "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"", "*DIVIDER /",
      "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY"};
  for (std::size_t i = 0; i < header.size(); ++i) EXPECT_EQ(lines[i + 1], header[i]);
}

TEST(PathWire, SpefOneSegment) {
  const ct::PathWire wire = example_wire(1);
  const auto ladders = read_spef_ladders(ct::write_spef("chain2", {wire}, generator));
  ASSERT_EQ(ladders.size(), 1u);
  const Ladder& ladder = ladders[0];
  EXPECT_EQ(ladder.net, "n1");
  EXPECT_EQ(ladder.total_ff, 12);
  EXPECT_EQ(ladder.connections, (std::vector<std::string>{"*I u1:Y O *D sky130_fd_sc_hd__a21oi_2",
                                                          "*I u2:A2 I *D sky130_fd_sc_hd__a21oi_2"}));
  expect_chain(ladder, "u1:Y", "u2:A2", 1);
  expect_pi_values(ladder, wire);
  EXPECT_EQ(sum_resistance_ohm(ladder), 240);
  EXPECT_EQ(sum_capacitance_ff(ladder), 12);
}

TEST(PathWire, SpefFourSegments) {
  const ct::PathWire wire = example_wire(4);
  const auto ladders = read_spef_ladders(ct::write_spef("chain2", {wire}, generator));
  ASSERT_EQ(ladders.size(), 1u);
  const Ladder& ladder = ladders[0];
  EXPECT_EQ(ladder.total_ff, 12);
  expect_chain(ladder, "u1:Y", "u2:A2", 4);
  expect_pi_values(ladder, wire);
  EXPECT_EQ(ladder.capacitors_ff[1].first, "n1:1");
  EXPECT_EQ(ladder.capacitors_ff[3].first, "n1:3");
  EXPECT_EQ(sum_resistance_ohm(ladder), 240);
  EXPECT_EQ(sum_capacitance_ff(ladder), 12);
}

// Thirds are not exact in binary; the printed values must still read back
TEST(PathWire, SpefValuesReadBackExactly) {
  ct::PathWire wire = example_wire(3);
  wire.resistance_ohm = 100;
  wire.capacitance_ff = 7;
  const auto ladders = read_spef_ladders(ct::write_spef("chain2", {wire}, generator));
  ASSERT_EQ(ladders.size(), 1u);
  expect_pi_values(ladders[0], wire);
  EXPECT_NEAR(sum_resistance_ohm(ladders[0]), 100, 1e-12);
  EXPECT_NEAR(sum_capacitance_ff(ladders[0]), 7, 1e-12);
}

TEST(PathWire, SpefTwoWires) {
  ct::PathWire second = example_wire(2);
  second.net = "n2";
  second.driver_instance = "u2";
  second.driver_pin = "Y";
  second.load_instance = "u3";
  second.load_pin = "A1";
  second.capacitance_ff = 5;
  const auto ladders = read_spef_ladders(ct::write_spef("chain3", {example_wire(4), second}, generator));
  ASSERT_EQ(ladders.size(), 2u);
  EXPECT_EQ(ladders[0].net, "n1");
  EXPECT_EQ(ladders[1].net, "n2");
  expect_chain(ladders[1], "u2:Y", "u3:A1", 2);
  EXPECT_EQ(ladders[1].capacitors_ff[1].first, "n2:1");
  EXPECT_EQ(sum_capacitance_ff(ladders[1]), 5);
}

TEST(PathWire, SpefRejectsTwoWiresOnOneNet) {
  ct::PathWire second = example_wire(2);
  second.net = "N1";
  expect_error([&] { ct::write_spef("chain2", {example_wire(4), second}, generator); },
               "SPEF of chain2: net N1 has a second wire");
  expect_error([&] { ct::write_spef("chain2", {example_wire(4), example_wire(1)}, generator); },
               "net n1 has a second wire");
}

TEST(PathWire, SpefRejectsBadWire) {
  ct::PathWire wire = example_wire(4);
  wire.segments = 0;
  expect_error([&] { ct::write_spef("chain2", {example_wire(1), wire}, generator); },
               "wire n1: segments = 0 is outside 1 to 100");
}

TEST(PathWire, SpefRejectsBadGeneratorAndDesign) {
  expect_error([] { ct::write_spef("chain2", {example_wire(1)}, ""); }, "SPEF of chain2: generator line is empty");
  expect_error([] { ct::write_spef("chain2", {example_wire(1)}, "first\nsecond"); },
               "generator line runs over more than one line");
  expect_error([] { ct::write_spef("", {example_wire(1)}, generator); },
               "SPEF: design name '' is not a simple identifier");
  expect_error([] { ct::write_spef("chain 2", {example_wire(1)}, generator); },
               "SPEF: design name 'chain 2' is not a simple identifier");
}

// ---------------------------------------------------------------------------
// SPICE
// ---------------------------------------------------------------------------

TEST(PathWire, SpiceOneSegment) {
  const ct::PathWire wire = example_wire(1);
  const std::string text = ct::write_wire_spice(wire, "u1_Y", "u2_A2");
  const Ladder ladder = read_spice_ladder(text);
  expect_chain(ladder, "u1_Y", "u2_A2", 1);
  expect_pi_values(ladder, wire);
  EXPECT_EQ(sum_resistance_ohm(ladder), 240);
  EXPECT_EQ(sum_capacitance_ff(ladder), 12);
  EXPECT_NE(text.find("Rw_n1_1 u1_Y u2_A2 240\n"), std::string::npos) << text;
  EXPECT_NE(text.find("Cw_n1_0 u1_Y 0 6f\n"), std::string::npos) << text;
}

TEST(PathWire, SpiceFourSegments) {
  const ct::PathWire wire = example_wire(4);
  const std::string text = ct::write_wire_spice(wire, "u1_Y", "u2_A2");
  const Ladder ladder = read_spice_ladder(text);
  expect_chain(ladder, "u1_Y", "u2_A2", 4);
  expect_pi_values(ladder, wire);
  EXPECT_EQ(ladder.resistors[0].to, "n1#w1");
  EXPECT_EQ(sum_resistance_ohm(ladder), 240);
  EXPECT_EQ(sum_capacitance_ff(ladder), 12);
}

TEST(PathWire, SpiceWiresNeverClash) {
  ct::PathWire second = example_wire(4);
  second.net = "n1_1";
  std::set<std::string> elements, inner_nodes;
  for (const auto& [wire, driver, load] :
       {std::tuple{example_wire(4), "u1_Y", "u2_A2"}, std::tuple{second, "u2_Y", "u3_A2"}}) {
    for (const std::string& line : lines_of(ct::write_wire_spice(wire, driver, load))) {
      const auto words = words_of(line);
      if (words[0] == "*") continue;
      EXPECT_TRUE(elements.insert(lower(words[0])).second) << "element twice: " << line;
      if (words[0][0] == 'R' && words[1] != driver) inner_nodes.insert(lower(words[1]));
    }
  }
  EXPECT_EQ(elements.size(), 2u * (4 + 5));
  EXPECT_EQ(inner_nodes.size(), 2u * 3);
}

TEST(PathWire, SpiceRejectsBadEndNodes) {
  const ct::PathWire wire = example_wire(2);
  expect_error([&] { ct::write_wire_spice(wire, "", "u2_A2"); }, "wire n1: SPICE end node is empty");
  expect_error([&] { ct::write_wire_spice(wire, "u1_Y", ""); }, "wire n1: SPICE end node is empty");
  expect_error([&] { ct::write_wire_spice(wire, "u1 Y", "u2_A2"); }, "SPICE end node 'u1 Y' holds white space");
  expect_error([&] { ct::write_wire_spice(wire, "u1_Y", "0"); }, "SPICE end node '0' is ground");
  expect_error([&] { ct::write_wire_spice(wire, "GND", "u2_A2"); }, "SPICE end node 'GND' is ground");
  expect_error([&] { ct::write_wire_spice(wire, "u1_Y", "u1_Y"); }, "driver and load share SPICE node u1_Y");
  expect_error([&] { ct::write_wire_spice(wire, "u1_y", "U1_Y"); }, "driver and load share SPICE node u1_y");
}

TEST(PathWire, SpiceRejectsBadWire) {
  ct::PathWire wire = example_wire(2);
  wire.capacitance_ff = 0;
  expect_error([&] { ct::write_wire_spice(wire, "u1_Y", "u2_A2"); }, "wire n1: capacitance_ff = 0");
}

// ---------------------------------------------------------------------------
// Limits
// ---------------------------------------------------------------------------

TEST(PathWire, SegmentLimits) {
  for (int segments : {1, 100}) EXPECT_NO_THROW(ct::check_wire(example_wire(segments))) << segments;
  expect_error([] { ct::check_wire(example_wire(0)); }, "wire n1: segments = 0 is outside 1 to 100");
  expect_error([] { ct::check_wire(example_wire(101)); }, "wire n1: segments = 101 is outside 1 to 100");
  expect_error([] { ct::check_wire(example_wire(-1)); }, "segments = -1 is outside 1 to 100");
}

TEST(PathWire, ResistanceLimits) {
  for (double resistance_ohm : {0.0, -1.0, -std::numeric_limits<double>::min(),
                                std::numeric_limits<double>::infinity(), std::numeric_limits<double>::quiet_NaN()}) {
    ct::PathWire wire = example_wire(2);
    wire.resistance_ohm = resistance_ohm;
    expect_error([&] { ct::check_wire(wire); }, "is not a positive finite value");
  }
  ct::PathWire wire = example_wire(2);
  wire.resistance_ohm = std::numeric_limits<double>::min();
  EXPECT_NO_THROW(ct::check_wire(wire));
}

TEST(PathWire, CapacitanceLimits) {
  for (double capacitance_ff : {0.0, -1.0, -std::numeric_limits<double>::min(),
                                std::numeric_limits<double>::infinity(), std::numeric_limits<double>::quiet_NaN()}) {
    ct::PathWire wire = example_wire(2);
    wire.capacitance_ff = capacitance_ff;
    expect_error([&] { ct::check_wire(wire); }, "is not a positive finite value");
  }
  ct::PathWire wire = example_wire(2);
  wire.capacitance_ff = std::numeric_limits<double>::min();
  EXPECT_NO_THROW(ct::check_wire(wire));
}

TEST(PathWire, EmptyOrOddNamesFail) {
  const std::vector<std::pair<std::string, std::string ct::PathWire::*>> fields = {
      {"net", &ct::PathWire::net},
      {"driver_instance", &ct::PathWire::driver_instance},
      {"driver_pin", &ct::PathWire::driver_pin},
      {"driver_cell", &ct::PathWire::driver_cell},
      {"load_instance", &ct::PathWire::load_instance},
      {"load_pin", &ct::PathWire::load_pin},
      {"load_cell", &ct::PathWire::load_cell}};
  for (const auto& [field, member] : fields) {
    ct::PathWire wire = example_wire(2);
    wire.*member = "";
    expect_error([&] { ct::check_wire(wire); }, field + " is empty");
    wire.*member = "u1:Y";
    expect_error([&] { ct::check_wire(wire); }, field + " 'u1:Y' is not a simple identifier");
    wire.*member = "1n";
    expect_error([&] { ct::check_wire(wire); }, field + " '1n' is not a simple identifier");
  }
}

// ---------------------------------------------------------------------------
// OpenSTA reads the SPEF
// ---------------------------------------------------------------------------

// A missing sta fails these tests rather than skipping them
TEST_F(StaReadsSpef, ReadsWithoutWarning) {
  ASSERT_TRUE(sta_found()) << sta_command() << " not found on PATH";
  const StaRun run = run_sta(folder, ct::write_spef("chain2", {example_wire(4)}, generator));
  EXPECT_EQ(run.exit_status, 0) << run.output;
  EXPECT_TRUE(flagged_lines(run.output).empty()) << run.output;

  // u1/Y drives n1, the one annotated net
  EXPECT_NE(run.output.find("Found 0 partially unannotated drivers."), std::string::npos) << run.output;
  EXPECT_FALSE(lists_driver(run.output, "u1/Y")) << run.output;
  EXPECT_NEAR(reported_wire_capacitance_pf(run.output), 0.012, 1e-9) << run.output;
}

TEST_F(StaReadsSpef, MissingPinIsFlagged) {
  ASSERT_TRUE(sta_found()) << sta_command() << " not found on PATH";
  ct::PathWire wire = example_wire(4);
  wire.load_pin = "A3";  // a21oi_2 has A1, A2 and B1
  const StaRun run = run_sta(folder, ct::write_spef("chain2", {wire}, generator));

  // OpenSTA 3.1.0 warns and still exits 0
  const auto flagged = flagged_lines(run.output);
  ASSERT_FALSE(flagged.empty()) << run.output;
  EXPECT_NE(flagged[0].find("Warning"), std::string::npos) << run.output;
  EXPECT_NE(flagged[0].find("pin u2:A3 not found"), std::string::npos) << run.output;
  EXPECT_NE(run.output.find("Found 1 partially unannotated drivers."), std::string::npos) << run.output;
}
