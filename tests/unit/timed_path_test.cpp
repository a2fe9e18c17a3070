// ---------------------------------------------------------------------------
// timed_path_test.cpp - chain of cells from a path netlist
// ---------------------------------------------------------------------------
#include <map>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "core/types.h"
#include "liberty/kit_reader.h"
#include "paths/timed_path.h"
#include "paths/verilog_reader.h"
#include "test_support.h"

using ct::Edge;
using ct::TimingSense;
using ct::test::expect_error;

namespace {

const std::string case_folder = CT_SOURCE_DIR "/tests/cases/paths_check/";

std::map<std::string, ct::KitCell> made_up_library() {
  const ct::KitLiberty liberty(case_folder + "cells.lib", ct::LibertyOrigin::written);
  std::map<std::string, ct::KitCell> library;
  for (const std::string& cell : liberty.cell_names()) library.emplace(cell, liberty.cell(cell));
  return library;
}

ct::PathSpec chain_spec() {
  ct::PathSpec spec;
  spec.name = "chain4";
  spec.verilog_path = case_folder + "chain4.v";
  spec.from_port = "a";
  spec.to_port = "y";
  spec.case_levels = {{"hold_0", false}, {"hold_1", true}};
  return spec;
}

std::string chain_text() { return ct::test::read_text(case_folder + "chain4.v"); }

// chain4.v with one piece of text replaced
std::string edited_chain(const std::string& from, const std::string& to) {
  std::string text = chain_text();
  const std::size_t at = text.find(from);
  if (at == std::string::npos) throw ct::Error("chain4.v holds no \"" + from + "\"");
  return text.replace(at, from.size(), to);
}

ct::TimedPath build(const std::string& text, const ct::PathSpec& spec = chain_spec(),
                    const std::map<std::string, ct::KitCell>& library = made_up_library()) {
  return ct::build_timed_path(spec, ct::parse_structural_verilog(text, "chain4.v"), library);
}

void rejects(const std::string& text, const std::string& expected, const ct::PathSpec& spec = chain_spec(),
             const std::map<std::string, ct::KitCell>& library = made_up_library()) {
  expect_error([&] { build(text, spec, library); }, expected);
}

ct::PinModel& output_of(ct::KitCell& cell) {
  for (ct::PinModel& pin : cell.pins)
    if (pin.direction == "output") return pin;
  throw ct::Error("cell " + cell.name + " has no output");
}

ct::TimingGroup& group_of(ct::KitCell& cell, const std::string& related_pin, const std::string& when) {
  for (ct::TimingGroup& group : output_of(cell).timing)
    if (group.related_pin == related_pin && group.when == when) return group;
  throw ct::Error("no group of " + related_pin + " when \"" + when + "\"");
}

}  // namespace

// ---------------------------------------------------------------------------
// Good chains
// ---------------------------------------------------------------------------

TEST(TimedPath, FourStagesInOrder) {
  const ct::TimedPath path = build(chain_text());
  ASSERT_EQ(path.stages.size(), 4u);
  const std::vector<std::string> cells = {"test_a21oi", "test_buf"};
  EXPECT_EQ(path.cells(), cells);

  const ct::PathStage& u1 = path.stages[0];
  EXPECT_EQ(u1.instance, "u1");
  EXPECT_EQ(u1.input_pin, "A1");
  EXPECT_EQ(u1.output_pin, "Y");
  EXPECT_EQ(u1.input_net, "a");
  EXPECT_EQ(u1.output_net, "n1");
  EXPECT_EQ(u1.side, (ct::SideLevels{{"A2", true}, {"B1", false}}));
  EXPECT_EQ(u1.sense, TimingSense::negative_unate);
  EXPECT_EQ(u1.when, "A2&!B1");

  const ct::PathStage& u2 = path.stages[1];
  EXPECT_EQ(u2.instance, "u2");
  EXPECT_EQ(u2.input_pin, "A");
  EXPECT_EQ(u2.output_pin, "X");
  EXPECT_TRUE(u2.side.empty());
  EXPECT_EQ(u2.sense, TimingSense::positive_unate);
  EXPECT_EQ(u2.when, "");

  const ct::PathStage& u3 = path.stages[2];
  EXPECT_EQ(u3.input_pin, "B1");
  EXPECT_EQ(u3.side, (ct::SideLevels{{"A1", false}, {"A2", true}}));
  EXPECT_EQ(u3.when, "!A1&A2");

  const ct::PathStage& u4 = path.stages[3];
  EXPECT_EQ(u4.input_pin, "A2");
  EXPECT_EQ(u4.output_net, "y");
  EXPECT_EQ(u4.side, (ct::SideLevels{{"A1", true}, {"B1", false}}));
  EXPECT_EQ(u4.when, "A1&!B1");
}

TEST(TimedPath, EdgesTurnAtNegativeStages) {
  const ct::TimedPath path = build(chain_text());
  ASSERT_EQ(path.points.size(), 4u);
  const std::vector<std::string> pins = {"u1/Y", "u2/X", "u3/Y", "u4/Y"};
  const std::vector<std::string> nodes = {"n1", "n2", "n3", "y"};
  const std::vector<Edge> edges = {Edge::fall, Edge::fall, Edge::rise, Edge::fall};
  for (std::size_t index = 0; index < path.points.size(); ++index) {
    EXPECT_EQ(path.points[index].pin, pins[index]);
    EXPECT_EQ(path.points[index].spice_node, nodes[index]);
    EXPECT_EQ(path.points[index].edge_on_rise, edges[index]) << pins[index];
  }
  EXPECT_EQ(path.edge_at(path.points[2], Edge::fall), Edge::fall);
  EXPECT_EQ(path.edge_at(path.points[3], Edge::fall), Edge::rise);
}

TEST(TimedPath, WireAddsFarPoint) {
  ct::PathSpec spec = chain_spec();
  spec.wires = {{"n1", 250, 25, 4}};
  spec.spef_path = "chain4.spef";
  const ct::TimedPath path = build(chain_text(), spec);
  ASSERT_EQ(path.wires.size(), 1u);
  EXPECT_EQ(path.wires[0].driver_instance, "u1");
  EXPECT_EQ(path.wires[0].driver_pin, "Y");
  EXPECT_EQ(path.wires[0].load_instance, "u2");
  EXPECT_EQ(path.wires[0].load_pin, "A");
  EXPECT_EQ(path.wires[0].load_cell, "test_buf");
  ASSERT_EQ(path.points.size(), 5u);
  EXPECT_EQ(path.points[1].pin, "u2/A");
  EXPECT_EQ(path.points[1].spice_node, ct::wire_far_node("n1"));
  EXPECT_EQ(path.points[1].edge_on_rise, Edge::fall);
  EXPECT_EQ(path.points[2].pin, "u2/X");
  EXPECT_NE(path.wire_on("n1"), nullptr);
  EXPECT_EQ(path.wire_on("n2"), nullptr);
}

// ---------------------------------------------------------------------------
// Netlist faults
// ---------------------------------------------------------------------------

TEST(TimedPath, FanoutFails) {
  rejects(edited_chain("endmodule", "  test_buf u5 (.A(n1), .X());\nendmodule"), "net n1 fans out to 2 pins");
}

TEST(TimedPath, InstanceOffPathFails) {
  rejects(edited_chain("endmodule", "  test_buf u5 (.A(hold_1), .X());\nendmodule"), "instance u5 is off the path");
}

TEST(TimedPath, SideNetWithoutLevelFails) {
  std::string text = edited_chain("wire n1, n2, n3;", "wire n1, n2, n3, n9;");
  const std::string side = ".A1(a),      .A2(hold_1)";
  text.replace(text.find(side), side.size(), ".A1(a),      .A2(n9)");
  rejects(text, "u1 input A2 is on net n9, which no case level holds");
}

TEST(TimedPath, UnsensitisedStageFails) {
  rejects(edited_chain(".A1(a),      .A2(hold_1)", ".A1(a),      .A2(hold_0)"),
          "u1 A1 -> Y is not sensitised by the case levels");
}

TEST(TimedPath, CaseLevelOffInputsFails) {
  ct::PathSpec spec = chain_spec();
  spec.case_levels.push_back({"n1", true});
  rejects(chain_text(), spec.name + " (" + spec.verilog_path + "): case level on n1, which is no input port", spec);
}

TEST(TimedPath, InputWithoutLevelFails) {
  ct::PathSpec spec = chain_spec();
  spec.case_levels = {{"hold_1", true}};
  rejects(chain_text(), "input port hold_0 has no case level", spec);
}

TEST(TimedPath, CellNotInLibraryFails) {
  rejects(edited_chain("test_buf   u2", "test_bufx  u2"), "cell test_bufx of u2 is not in the library");
}

TEST(TimedPath, WireOnEndNetFails) {
  ct::PathSpec spec = chain_spec();
  spec.wires = {{"y", 250, 25, 4}};
  spec.spef_path = "chain4.spef";
  rejects(chain_text(), "wire net y does not join two stages of the path", spec);
}

TEST(TimedPath, TwoHoldingWhensFail) {
  std::map<std::string, ct::KitCell> library = made_up_library();
  ct::KitCell& cell = library.at("test_a21oi");
  ct::TimingGroup extra = group_of(cell, "A1", "A2&!B1");
  extra.when = "!B1";
  output_of(cell).timing.push_back(extra);
  rejects(chain_text(), "u1 (test_a21oi) A1 -> Y: the case levels hold the when of 2 groups", chain_spec(), library);
}

TEST(TimedPath, WrittenSenseAgainstFunctionFails) {
  std::map<std::string, ct::KitCell> library = made_up_library();
  group_of(library.at("test_a21oi"), "B1", "!A1&A2").timing_sense = TimingSense::positive_unate;
  rejects(chain_text(), "u3 (test_a21oi) B1 -> Y: the written group (when \"!A1&A2\") is positive_unate, the "
                        "function gives negative_unate",
          chain_spec(), library);
}

TEST(TimedPath, CtPrefixedNetFails) {
  std::string text = chain_text();
  for (std::size_t at = text.find("n2"); at != std::string::npos; at = text.find("n2", at + 5))
    text.replace(at, 2, "ct_n2");
  rejects(text, "net ct_n2 takes the ct_ prefix");
}

TEST(TimedPath, OutputDrivingInputPortFails) {
  rejects(edited_chain(".B1(hold_0), .Y(y));", ".B1(hold_0), .Y(hold_1));"), "u4 output Y drives input port hold_1");
}

// ---------------------------------------------------------------------------
// Paths launched by a flop
// ---------------------------------------------------------------------------

namespace {

// The writer's made-up dfrtp_4 and a21oi_2, read back as one library
std::map<std::string, ct::KitCell> flop_library() {
  std::map<std::string, ct::KitCell> library;
  for (const char* name : {"writer_dfrtp_4.lib", "writer_a21oi_2.lib"}) {
    const ct::KitLiberty liberty(CT_SOURCE_DIR "/tests/cases/liberty/" + std::string(name), ct::LibertyOrigin::written);
    for (const std::string& cell : liberty.cell_names()) library.emplace(cell, liberty.cell(cell));
  }
  return library;
}

ct::PathSpec clock_spec() {
  ct::PathSpec spec;
  spec.name = "flop_chain";
  spec.verilog_path = case_folder + "flop_chain.v";
  spec.launch = ct::PathLaunch::clock;
  spec.from_port = "clk";
  spec.clock_port = "clk";
  spec.data_port = "d";
  spec.to_port = "u4/D";
  spec.case_levels = {{"reset_b", true}, {"hold_0", false}, {"hold_1", true}};
  return spec;
}

ct::PathSpec clear_spec() {
  ct::PathSpec spec = clock_spec();
  spec.launch = ct::PathLaunch::clear;
  spec.from_port = "reset_b";
  spec.case_levels = {{"hold_0", false}, {"hold_1", true}};
  return spec;
}

std::string flop_text() { return ct::test::read_text(case_folder + "flop_chain.v"); }

std::string edited_flop(const std::string& from, const std::string& to) {
  std::string text = flop_text();
  const std::size_t at = text.find(from);
  if (at == std::string::npos) throw ct::Error("flop_chain.v holds no \"" + from + "\"");
  return text.replace(at, from.size(), to);
}

ct::TimedPath build_flop(const std::string& text, const ct::PathSpec& spec,
                         const std::map<std::string, ct::KitCell>& library = flop_library()) {
  return ct::build_timed_path(spec, ct::parse_structural_verilog(text, "flop_chain.v"), library);
}

void flop_rejects(const std::string& text, const ct::PathSpec& spec, const std::string& expected,
                  const std::map<std::string, ct::KitCell>& library = flop_library()) {
  expect_error([&] { build_flop(text, spec, library); }, expected);
}

}  // namespace

TEST(TimedPath, ClockLaunchStartsAtTheFlop) {
  const ct::TimedPath path = build_flop(flop_text(), clock_spec());
  ASSERT_EQ(path.stages.size(), 3u);
  const ct::PathStage& flop = path.stages[0];
  EXPECT_EQ(flop.instance, "u1");
  EXPECT_EQ(flop.input_pin, "CLK");
  EXPECT_EQ(flop.output_pin, "Q");
  EXPECT_EQ(flop.input_net, "clk");
  EXPECT_EQ(flop.output_net, "n1");
  EXPECT_EQ(flop.timing_type, "rising_edge");
  EXPECT_TRUE(flop.sequential());
  EXPECT_EQ(flop.sense, TimingSense::non_unate);
  EXPECT_EQ(flop.side, (ct::SideLevels{{"RESET_B", true}}));
  EXPECT_EQ(flop.disabled_pins, std::vector<std::string>{"RESET_B"});
  EXPECT_EQ(path.stages[1].disabled_pins, (std::vector<std::string>{"A2", "B1"}));
  EXPECT_FALSE(path.stages[1].sequential());
  EXPECT_EQ(path.launch_state.data_pin, "D");
  EXPECT_EQ(path.end_net(), "n3");

  // Both output edges, each from the rising clock
  EXPECT_EQ(path.launch_edges(), (std::vector<Edge>{Edge::rise, Edge::fall}));
  EXPECT_EQ(path.input_edge(Edge::rise), Edge::rise);
  EXPECT_EQ(path.input_edge(Edge::fall), Edge::rise);
}

TEST(TimedPath, ClockLaunchPointsEndAtTheDataPin) {
  const ct::TimedPath path = build_flop(flop_text(), clock_spec());
  const std::vector<std::string> pins = {"u1/Q", "u2/Y", "u3/Y", "u4/D"};
  const std::vector<std::string> nodes = {"n1", "n2", "n3", "n3"};
  const std::vector<Edge> edges = {Edge::rise, Edge::fall, Edge::rise, Edge::rise};
  ASSERT_EQ(path.points.size(), pins.size());
  for (std::size_t index = 0; index < pins.size(); ++index) {
    EXPECT_EQ(path.points[index].pin, pins[index]);
    EXPECT_EQ(path.points[index].spice_node, nodes[index]);
    EXPECT_EQ(path.points[index].edge_on_rise, edges[index]) << pins[index];
  }
}

TEST(TimedPath, ClearLaunchGivesOnlyTheClearedEdge) {
  const ct::TimedPath path = build_flop(flop_text(), clear_spec());
  const ct::PathStage& flop = path.stages[0];
  EXPECT_EQ(flop.input_pin, "RESET_B");
  EXPECT_EQ(flop.timing_type, "clear");
  EXPECT_EQ(flop.sense, TimingSense::positive_unate);
  EXPECT_TRUE(flop.side.empty());
  EXPECT_EQ(flop.disabled_pins, std::vector<std::string>{"CLK"});
  EXPECT_EQ(path.launch_edges(), std::vector<Edge>{Edge::fall});
  EXPECT_EQ(path.input_edge(Edge::fall), Edge::fall);
  EXPECT_FALSE(path.launch_state.related_asserts_high);
}

TEST(TimedPath, FlopInTheMiddleFails) {
  std::string text = edited_flop("sky130_fd_sc_hd__a21oi_2 u3 (.A1(hold_1),  .A2(n2),     .B1(hold_0),      .Y(n3));",
                                 "sky130_fd_sc_hd__dfrtp_4 u3 (.CLK(clk), .D(n2), .RESET_B(hold_1), .Q(n3));");
  flop_rejects(text, clock_spec(),
               "the path enters flop u3 (sky130_fd_sc_hd__dfrtp_4) at D; a path starts at a flop's clock or clear "
               "and ends at a flop's data pin, never passing through one");
}

TEST(TimedPath, FlopInPortPathFails) {
  ct::PathSpec spec = clock_spec();
  spec.launch = ct::PathLaunch::port;
  spec.from_port = "d";
  spec.to_port = "y";
  std::string text = edited_flop("input clk;", "input clk;\n  output y;");
  text.replace(text.find("module flop_chain (clk,"), 23, "module flop_chain (y, clk,");
  text.replace(text.find(".Q());"), 6, ".Q(y));");
  spec.case_levels.push_back({"clk", false});
  flop_rejects(text, spec, "the path enters flop u1 (sky130_fd_sc_hd__dfrtp_4) at D");
}

TEST(TimedPath, ClockPortDrivingNoFlopFails) {
  std::string text = flop_text();
  for (std::size_t at = text.find(".CLK(clk)"); at != std::string::npos; at = text.find(".CLK(clk)"))
    text.replace(at, 9, ".CLK(hold_0)");
  flop_rejects(text, clock_spec(), "clock port clk drives no flop");
}

TEST(TimedPath, ClockPortOnOtherPinFails) {
  flop_rejects(edited_flop(".A2(hold_1), .B1(hold_0),      .Y(n2)", ".A2(clk),    .B1(hold_0),      .Y(n2)"),
               clock_spec(), "clock port clk drives u2/A2, which is no flop's clock pin");
}

TEST(TimedPath, ClockNotOnLaunchingFlopFails) {
  ct::PathSpec spec = clock_spec();
  spec.case_levels.push_back({"hold_2", false});
  std::string text = edited_flop("input hold_1;", "input hold_1;\n  input hold_2;");
  text.replace(text.find("hold_0, hold_1)"), 15, "hold_0, hold_1, hold_2)");
  text.replace(text.find(".CLK(clk),    .D(d)"), 19, ".CLK(hold_2), .D(d)");
  flop_rejects(text, spec, "clock port clk does not clock u1, the flop on data port d");
}

TEST(TimedPath, EndPinNotDataPinFails) {
  ct::PathSpec spec = clock_spec();
  spec.to_port = "u4/RESET_B";
  flop_rejects(flop_text(), spec, "end pin u4/RESET_B is not a flop's data pin: the data pin of u4 is D");
  spec.to_port = "u3/A2";
  flop_rejects(flop_text(), spec, "end pin u3/A2 is not a flop's data pin: sky130_fd_sc_hd__a21oi_2 is no flop");
  spec.to_port = "u9/D";
  flop_rejects(flop_text(), spec, "end pin u9/D names no instance");
}

TEST(TimedPath, DataPortOnOtherPinFails) {
  ct::PathSpec spec = clock_spec();
  spec.data_port = "hold_0";
  spec.case_levels = {{"reset_b", true}, {"d", false}, {"hold_1", true}};
  flop_rejects(flop_text(), spec, "data port hold_0 drives 2 pins; it must drive the launching flop's data pin alone");
  flop_rejects(edited_flop(".B1(hold_0),      .Y(n3)", ".B1(d),           .Y(n3)"), clock_spec(),
               "data port d drives 2 pins");
}

TEST(TimedPath, DataPortOnNoDataPinFails) {
  std::string text = edited_flop(".D(d),      .RESET_B(reset_b)", ".D(hold_0), .RESET_B(d)");
  flop_rejects(text, clock_spec(), "data port d is on u1/RESET_B, which is no flop's data pin");
}

TEST(TimedPath, AssertedClearOnClockLaunchFails) {
  ct::PathSpec spec = clock_spec();
  spec.case_levels[0].second = false;
  flop_rejects(flop_text(), spec, "u1 input RESET_B is held at 0, but the rising_edge arc of sky130_fd_sc_hd__dfrtp_4 needs 1");
}

TEST(TimedPath, ClearPortOnTwoPinsFails) {
  flop_rejects(edited_flop(".RESET_B(hold_1),  .Q());", ".RESET_B(reset_b), .Q());"), clear_spec(),
               "clear port reset_b must drive a clear pin of u1 alone");
}

TEST(TimedPath, OutputPortOnFlopLaunchFails) {
  std::string text = edited_flop("input clk;", "input clk;\n  output q;");
  text.replace(text.find("module flop_chain (clk,"), 23, "module flop_chain (q, clk,");
  text.replace(text.find(".Q());"), 6, ".Q(q));");
  flop_rejects(text, clock_spec(), "the netlist has output port q; a path that ends at a flop's data pin has none");
}

TEST(TimedPath, EndFlopInputNeitherClockNorHeldFails) {
  ct::PathSpec spec = clock_spec();
  std::string text = edited_flop("wire n1, n2, n3;", "wire n1, n2, n3, n9;");
  const std::string held = ".RESET_B(hold_1),  .Q());";
  text.replace(text.find(held), held.size(), ".RESET_B(n9),      .Q());");
  flop_rejects(text, spec, "u4 input RESET_B is on net n9, which is neither the clock nor held");
}

TEST(TimedPath, LibraryWithoutTheLaunchingGroupFails) {
  std::map<std::string, ct::KitCell> library = flop_library();
  std::vector<ct::TimingGroup>& timing = output_of(library.at("sky130_fd_sc_hd__dfrtp_4")).timing;
  timing.erase(timing.begin() + 1);
  flop_rejects(flop_text(), clear_spec(), "u1 (sky130_fd_sc_hd__dfrtp_4) RESET_B -> Q clear: the library has 0 groups "
                                          "of this arc, not one", library);
}

TEST(TimedPath, LaunchingGroupWithOtherSenseFails) {
  std::map<std::string, ct::KitCell> library = flop_library();
  output_of(library.at("sky130_fd_sc_hd__dfrtp_4")).timing[1].timing_sense = TimingSense::negative_unate;
  flop_rejects(flop_text(), clear_spec(), "RESET_B -> Q clear: the written group is negative_unate, the ff group gives "
                                          "positive_unate", library);
}
