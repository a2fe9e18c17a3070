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
