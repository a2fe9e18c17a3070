// ---------------------------------------------------------------------------
// path_verilog_test.cpp - structural Verilog reader of the path netlists
// ---------------------------------------------------------------------------
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "core/types.h"
#include "paths/verilog_reader.h"
#include "test_support.h"

using ct::test::expect_error;

namespace {

using Connections = std::vector<std::pair<std::string, std::string>>;

std::string case_path(const std::string& name) {
  return std::string(CT_SOURCE_DIR) + "/tests/cases/paths_reader/" + name;
}

// Module text with the header and declarations of a two-stage chain around `body`
std::string chain_text(const std::string& body) {
  return "module chain (a, hi, lo, y);\n"  // line 1
         "  input a, hi, lo;\n"            // line 2
         "  output y;\n"                   // line 3
         "  wire n1;\n" +                  // line 4
         body +                            // from line 5
         "endmodule\n";
}

const std::string stage_one = "  sky130_fd_sc_hd__a21oi_2 u1 (.A1(a), .A2(hi), .B1(lo), .Y(n1));\n";
const std::string stage_two = "  sky130_fd_sc_hd__a21oi_2 u2 (.A1(hi), .A2(n1), .B1(lo), .Y(y));\n";

void rejects(const std::string& text, const std::string& expected) {
  expect_error([&] { ct::parse_structural_verilog(text, "t.v"); }, expected);
}

}  // namespace

// ---------------------------------------------------------------------------
// Good netlists
// ---------------------------------------------------------------------------

TEST(PathVerilog, ReadsFourStageChain) {
  const ct::VerilogModule module = ct::read_structural_verilog(case_path("chain4.v"));
  EXPECT_EQ(module.name, "chain4");
  EXPECT_EQ(module.ports, (std::vector<std::string>{"a", "hi", "lo", "y"}));
  EXPECT_EQ(module.inputs, (std::vector<std::string>{"a", "hi", "lo"}));
  EXPECT_EQ(module.outputs, (std::vector<std::string>{"y"}));
  EXPECT_EQ(module.wires, (std::vector<std::string>{"n1", "n2", "n3"}));

  ASSERT_EQ(module.instances.size(), 4u);
  const ct::VerilogInstance& u1 = module.instances[0];
  EXPECT_EQ(u1.cell, "sky130_fd_sc_hd__a21oi_2");
  EXPECT_EQ(u1.name, "u1");
  EXPECT_EQ(u1.line, 8);
  EXPECT_EQ(u1.connections, (Connections{{"A1", "a"}, {"A2", "hi"}, {"B1", "lo"}, {"Y", "n1"}}));

  const ct::VerilogInstance& u2 = module.instances[1];
  EXPECT_EQ(u2.cell, "sky130_fd_sc_hd__mux2_8");
  EXPECT_EQ(u2.connections, (Connections{{"A0", "n1"}, {"A1", "lo"}, {"S", "lo"}, {"X", "n2"}}));

  // Spread over lines after a block comment
  const ct::VerilogInstance& u3 = module.instances[2];
  EXPECT_EQ(u3.cell, "sky130_fd_sc_hd__fa_1");
  EXPECT_EQ(u3.name, "u3");
  EXPECT_EQ(u3.line, 11);
  EXPECT_EQ(u3.connections,
            (Connections{{"A", "n2"}, {"B", "lo"}, {"CIN", "lo"}, {"COUT", ""}, {"SUM", "n3"}}));

  const ct::VerilogInstance& u4 = module.instances[3];
  EXPECT_EQ(u4.name, "u4");
  EXPECT_EQ(u4.line, 18);
  EXPECT_EQ(u4.net_of("A2"), "n3");
  EXPECT_EQ(u4.net_of("Y"), "y");
}

TEST(PathVerilog, ReadsTwoStageChain) {
  const ct::VerilogModule module = ct::read_structural_verilog(case_path("chain2_a21oi_2.v"));
  EXPECT_EQ(module.name, "chain2");
  ASSERT_EQ(module.instances.size(), 2u);
  EXPECT_EQ(module.instances[0].net_of("Y"), "n1");
  EXPECT_EQ(module.instances[1].net_of("A2"), "n1");
}

TEST(PathVerilog, OpenPinHasEmptyNet) {
  const ct::VerilogModule module = ct::parse_structural_verilog(
      chain_text("  sky130_fd_sc_hd__fa_1 u1 (.A(a), .B(lo), .CIN(hi), .COUT(), .SUM(y));\n"), "t.v");
  ASSERT_EQ(module.instances.size(), 1u);
  EXPECT_EQ(module.instances[0].net_of("COUT"), "");
  EXPECT_EQ(module.instances[0].net_of("SUM"), "y");
}

TEST(PathVerilog, NetOfUnconnectedPinThrows) {
  const ct::VerilogModule module = ct::parse_structural_verilog(chain_text(stage_one + stage_two), "t.v");
  expect_error([&] { module.instances[0].net_of("C1"); },
               "instance u1 (sky130_fd_sc_hd__a21oi_2) has no connection to pin C1");
  expect_error([&] { module.instances[0].net_of("y"); }, "no connection to pin y");  // pins keep their case
}

TEST(PathVerilog, DeclarationsInAnyOrder) {
  const ct::VerilogModule module = ct::parse_structural_verilog(
      "module m (y, a);\n"
      "  sky130_fd_sc_hd__a21oi_2 u1 (.A1(a), .A2(a), .B1(a), .Y(n1));\n"
      "  wire n1;\n"
      "  output y;\n"
      "  sky130_fd_sc_hd__a21oi_2 u2 (.A1(a), .A2(n1), .B1(a), .Y(y));\n"
      "  input a;\n"
      "endmodule\n",
      "t.v");
  EXPECT_EQ(module.ports, (std::vector<std::string>{"y", "a"}));
  EXPECT_EQ(module.instances.size(), 2u);
}

// ---------------------------------------------------------------------------
// Rejected netlists
// ---------------------------------------------------------------------------

TEST(PathVerilog, MissingFileFails) {
  expect_error([] { ct::read_structural_verilog(case_path("no_such_file.v")); },
               "cannot read Verilog netlist " + case_path("no_such_file.v"));
}

TEST(PathVerilog, GarbledFileFails) {
  expect_error([] { ct::read_structural_verilog(case_path("garbled.v")); },
               case_path("garbled.v") + ":8: expected ')' closing .A2, found ','");
}

TEST(PathVerilog, UnclosedModuleFails) {
  expect_error([] { ct::read_structural_verilog(case_path("unclosed_module.v")); },
               case_path("unclosed_module.v") + ":2: module chain2 is not closed by endmodule before end of file");
}

TEST(PathVerilog, EmptyTextFails) {
  rejects("", "t.v:1: no module in the file");
  rejects("// only a comment\n\n", "t.v:1: no module in the file");
}

TEST(PathVerilog, UnclosedCommentFails) {
  rejects(chain_text(stage_one) + "/* left open\n\n", "t.v:7: comment /* is not closed before end of file");
}

TEST(PathVerilog, PositionalConnectionFails) {
  rejects(chain_text("  sky130_fd_sc_hd__a21oi_2 u1 (a, hi, lo, n1);\n"),
          "t.v:5: positional connection 'a' on instance u1; only named connections (.PIN(net)) are read");
}

TEST(PathVerilog, ConstantFails) {
  rejects(chain_text("  sky130_fd_sc_hd__a21oi_2 u1 (.A1(a), .A2(1'b1), .B1(lo), .Y(n1));\n"),
          "t.v:5: constant 1'b1 on pin A2 of u1");
  rejects(chain_text("  sky130_fd_sc_hd__a21oi_2 u1 (.A1(a), .A2(hi), .B1('b0), .Y(n1));\n"),
          "t.v:5: constant 'b0 on pin B1 of u1");
}

TEST(PathVerilog, AssignFails) {
  rejects(chain_text("  assign n1 = a;\n"), "t.v:5: assign statements are not part of the structural subset");
}

TEST(PathVerilog, RangeFails) {
  rejects("module m (a, y);\n  input [3:0] a;\n  output y;\nendmodule\n",
          "t.v:2: range on 'input' is not part of the subset");
  rejects(chain_text("  wire n2 [1:0];\n"), "t.v:5: range on n2 is not part of the subset");
  rejects(chain_text("  sky130_fd_sc_hd__a21oi_2 u1 (.A1(a[0]), .A2(hi), .B1(lo), .Y(n1));\n"),
          "t.v:5: bit select on a is not part of the subset");
}

TEST(PathVerilog, UndeclaredNetFails) {
  rejects(chain_text("  sky130_fd_sc_hd__a21oi_2 u1 (.A1(a), .A2(hi), .B1(lo), .Y(n9));\n"),
          "t.v:5: net n9 on pin Y of u1 is not declared");
}

TEST(PathVerilog, HeaderPortNeverDeclaredFails) {
  rejects("module m (a, b,\n  y);\n  input a;\n  output y;\nendmodule\n",
          "t.v:1: port b of module m is never declared input or output");

  // A wire declaration is not a direction
  rejects("module m (a, y);\n  input a;\n  wire y;\nendmodule\n",
          "t.v:1: port y of module m is never declared input or output");
}

TEST(PathVerilog, DeclaredPortNotInHeaderFails) {
  rejects("module m (a, y);\n  input a, b;\n  output y;\nendmodule\n",
          "t.v:2: input b is not a port in the header of module m");
  rejects("module m (a, y);\n  input a;\n  output y, z;\nendmodule\n",
          "t.v:3: output z is not a port in the header of module m");
}

TEST(PathVerilog, HeaderPortListedTwiceFails) {
  rejects("module m (a, y, a);\n  input a;\n  output y;\nendmodule\n",
          "t.v:1: port a is listed twice in the module header");
}

TEST(PathVerilog, NameDeclaredTwiceFails) {
  rejects(chain_text("  wire n1;\n"), "t.v:5: n1 is declared twice (first at line 4)");
  rejects(chain_text("  wire a;\n"), "t.v:5: a is declared twice (first at line 2)");
  rejects("module m (a, y);\n  input a, a;\n  output y;\nendmodule\n", "t.v:2: a is declared twice (first at line 2)");
  rejects("module m (a, y);\n  input a;\n  output y;\n  output a;\nendmodule\n",
          "t.v:4: a is declared twice (first at line 2)");
}

TEST(PathVerilog, NamesEqualIgnoringCaseFail) {
  rejects(chain_text("  wire N1;\n"), "t.v:5: N1 differs from n1 (line 4) only in case, which ngspice folds");
  rejects("module m (a, A, y);\n  input a, A;\n  output y;\nendmodule\n",
          "t.v:2: A differs from a (line 2) only in case");
  rejects("module m (y, Y);\n  output y;\n  wire n1;\n  output Y;\nendmodule\n",
          "t.v:4: Y differs from y (line 2) only in case");
}

TEST(PathVerilog, PinConnectedTwiceFails) {
  rejects(chain_text("  sky130_fd_sc_hd__a21oi_2 u1 (.A1(a), .A2(hi), .B1(lo), .A1(hi), .Y(n1));\n"),
          "t.v:5: pin A1 of instance u1 is connected twice");
  rejects(chain_text("  sky130_fd_sc_hd__fa_1 u1 (.A(a), .COUT(), .B(lo), .COUT(), .SUM(n1));\n"),
          "t.v:5: pin COUT of instance u1 is connected twice");
}

TEST(PathVerilog, InstanceNamesEqualFail) {
  rejects(chain_text(stage_one + "  sky130_fd_sc_hd__a21oi_2 u1 (.A1(hi), .A2(n1), .B1(lo), .Y(y));\n"),
          "t.v:6: instance name u1 is used twice (first at line 5)");
  rejects(chain_text(stage_one + "  sky130_fd_sc_hd__a21oi_2 U1 (.A1(hi), .A2(n1), .B1(lo), .Y(y));\n"),
          "t.v:6: instance U1 differs from u1 (line 5) only in case, which ngspice folds");
}

TEST(PathVerilog, InstanceNamedLikeNetFails) {
  rejects(chain_text("  sky130_fd_sc_hd__a21oi_2 n1 (.A1(a), .A2(hi), .B1(lo), .Y(y));\n"),
          "t.v:5: instance n1 has the name of a net declared at line 4");
}

TEST(PathVerilog, SecondModuleFails) {
  rejects(chain_text(stage_one + stage_two) + "module other ();\nendmodule\n",
          "t.v:8: second module; a path netlist holds exactly one");
}

TEST(PathVerilog, UnparsedTextFails) {
  rejects(chain_text("  reg r1;\n"), "t.v:5: 'reg' is not part of the structural subset");
  rejects(chain_text(stage_one) + "stray\n", "t.v:7: unexpected 'stray' after endmodule");
  rejects(chain_text("  sky130_fd_sc_hd__a21oi_2 u1 (.A1(a), .A2(hi), .B1(lo), .Y(n1))\n"),
          "t.v:6: expected ';' after instance u1, found 'endmodule'");
  rejects(chain_text("  sky130_fd_sc_hd__a21oi_2 #(1) u1 (.A1(a), .A2(hi), .B1(lo), .Y(n1));\n"),
          "t.v:5: parameter overrides are not part of the subset");
  rejects(chain_text("  sky130_fd_sc_hd__a21oi_2 u1 (.A1({a, hi}), .A2(hi), .B1(lo), .Y(n1));\n"),
          "t.v:5: expected a net name on pin A1 of u1, found '{'");
  rejects(chain_text("  sky130_fd_sc_hd__a21oi_2 \\u1 (.A1(a), .A2(hi), .B1(lo), .Y(n1));\n"),
          "t.v:5: expected an instance name after sky130_fd_sc_hd__a21oi_2, found '\\u1'");
  rejects(chain_text("  wire n$2;\n"), "t.v:5: expected ';' after the declaration of n, found '$'");
  rejects("module m (input a, output y);\nendmodule\n", "t.v:1: keyword 'input' where a port name is expected");
  rejects("`timescale 1ns/1ps\n" + chain_text(""), "t.v:1: expected 'module', found '`timescale'");
  rejects(chain_text("  wire;\n"), "t.v:5: expected a net name after 'wire', found ';'");
}
