// ---------------------------------------------------------------------------
// arcs_enumeration_test.cpp - timing arcs of a21oi, mux2 and fa
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "core/types.h"
#include "logic/arcs.h"
#include "spec/cell_spec.h"

namespace {

std::vector<std::string> whens(const ct::ArcGroup& group) {
  std::vector<std::string> conditions;
  for (const auto& state : group.states) conditions.push_back(state.when());
  return conditions;
}

// Every group of a project control file, one line a group:
// "OUTPUT <- RELATED sense: when | when"
std::vector<std::string> project_groups(const std::string& cell) {
  const ct::CellSpec spec =
      ct::read_cell_spec({std::string(CT_SOURCE_DIR) + "/spec/cells/sky130_fd_sc_hd__" + cell + ".toml"});
  std::vector<std::string> lines;
  for (const auto& pin : spec.pins) {
    if (pin.direction != "output") continue;
    for (const auto& group : ct::enumerate_arcs(pin.name, ct::Function(pin.function), spec.input_pins())) {
      std::string line = group.output_pin + " <- " + group.related_pin + " " + ct::liberty_name(group.sense) + ":";
      for (const auto& state : group.states) {
        EXPECT_EQ(state.sense, group.sense) << line;
        line += (line.back() == ':' ? " " : " | ") + state.when();
      }
      lines.push_back(line);
    }
  }
  return lines;
}

}  // namespace

// Senses and states written down from the functions: mux2 X = S ? A1 : A0;
// fa_1 COUT = majority(A, B, CIN), SUM = A ^ B ^ CIN. A data input of the
// mux acts while S selects it, whatever the other data input holds; S acts
// only where A0 and A1 differ, rising X when A1 is the 1. A carry input
// acts where the two others differ; a sum input acts in every state, with
// the output following it where the others' XOR is 0 and opposing it where 1.
TEST(ArcEnumeration, ProjectCellsAgainstHandTable) {
  EXPECT_EQ(project_groups("a21oi_2"), (std::vector<std::string>{
                                           "Y <- A1 negative_unate: A2&!B1",
                                           "Y <- A2 negative_unate: A1&!B1",
                                           "Y <- B1 negative_unate: !A1&!A2 | !A1&A2 | A1&!A2",
                                       }));
  EXPECT_EQ(project_groups("mux2_8"), (std::vector<std::string>{
                                          "X <- A0 positive_unate: !A1&!S | A1&!S",
                                          "X <- A1 positive_unate: !A0&S | A0&S",
                                          "X <- S positive_unate: !A0&A1",
                                          "X <- S negative_unate: A0&!A1",
                                      }));
  EXPECT_EQ(project_groups("fa_1"), (std::vector<std::string>{
                                        "COUT <- A positive_unate: !B&CIN | B&!CIN",
                                        "COUT <- B positive_unate: !A&CIN | A&!CIN",
                                        "COUT <- CIN positive_unate: !A&B | A&!B",
                                        "SUM <- A positive_unate: !B&!CIN | B&CIN",
                                        "SUM <- A negative_unate: !B&CIN | B&!CIN",
                                        "SUM <- B positive_unate: !A&!CIN | A&CIN",
                                        "SUM <- B negative_unate: !A&CIN | A&!CIN",
                                        "SUM <- CIN positive_unate: !A&!B | A&B",
                                        "SUM <- CIN negative_unate: !A&B | A&!B",
                                    }));
}

TEST(ArcEnumeration, A21oi) {
  auto groups = ct::enumerate_arcs("Y", ct::Function("(!A1&!B1) | (!A2&!B1)"), {"A1", "A2", "B1"});
  ASSERT_EQ(groups.size(), 3u);

  EXPECT_EQ(groups[0].related_pin, "A1");
  EXPECT_EQ(groups[0].output_pin, "Y");
  EXPECT_EQ(groups[0].sense, ct::TimingSense::negative_unate);
  EXPECT_EQ(whens(groups[0]), (std::vector<std::string>{"A2&!B1"}));

  EXPECT_EQ(groups[1].related_pin, "A2");
  EXPECT_EQ(groups[1].sense, ct::TimingSense::negative_unate);
  EXPECT_EQ(whens(groups[1]), (std::vector<std::string>{"A1&!B1"}));

  EXPECT_EQ(groups[2].related_pin, "B1");
  EXPECT_EQ(groups[2].sense, ct::TimingSense::negative_unate);
  ASSERT_EQ(groups[2].states.size(), 3u);
  EXPECT_EQ(whens(groups[2]), (std::vector<std::string>{"!A1&!A2", "!A1&A2", "A1&!A2"}));
  EXPECT_EQ(groups[2].states[0].sdf_cond(), "A1 == 1'b0 && A2 == 1'b0");
  EXPECT_EQ(groups[2].states[1].sdf_cond(), "A1 == 1'b0 && A2 == 1'b1");
  EXPECT_EQ(groups[2].states[2].sdf_cond(), "A1 == 1'b1 && A2 == 1'b0");
  for (const auto& state : groups[2].states) {
    EXPECT_EQ(state.related_pin, "B1");
    EXPECT_EQ(state.output_pin, "Y");
    EXPECT_EQ(state.sense, ct::TimingSense::negative_unate);
  }
}

TEST(ArcEnumeration, Mux2SelectIsNonUnate) {
  auto groups = ct::enumerate_arcs("X", ct::Function("(A0&!S) | (A1&S)"), {"A0", "A1", "S"});
  ASSERT_EQ(groups.size(), 4u);
  EXPECT_EQ(groups[0].related_pin, "A0");
  EXPECT_EQ(groups[0].sense, ct::TimingSense::positive_unate);
  EXPECT_EQ(whens(groups[0]), (std::vector<std::string>{"!A1&!S", "A1&!S"}));
  EXPECT_EQ(groups[1].related_pin, "A1");
  EXPECT_EQ(groups[1].sense, ct::TimingSense::positive_unate);
  EXPECT_EQ(whens(groups[1]), (std::vector<std::string>{"!A0&S", "A0&S"}));

  // S: positive_unate group first, then negative_unate
  EXPECT_EQ(groups[2].related_pin, "S");
  EXPECT_EQ(groups[2].sense, ct::TimingSense::positive_unate);
  EXPECT_EQ(whens(groups[2]), (std::vector<std::string>{"!A0&A1"}));
  EXPECT_EQ(groups[2].states[0].sdf_cond(), "A0 == 1'b0 && A1 == 1'b1");
  EXPECT_EQ(groups[3].related_pin, "S");
  EXPECT_EQ(groups[3].sense, ct::TimingSense::negative_unate);
  EXPECT_EQ(whens(groups[3]), (std::vector<std::string>{"A0&!A1"}));
  EXPECT_EQ(groups[3].states[0].sense, ct::TimingSense::negative_unate);
}

TEST(ArcEnumeration, FullAdderSumIsNonUnateOnEveryInput) {
  ct::Function sum("(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)");
  auto groups = ct::enumerate_arcs("SUM", sum, {"A", "B", "CIN"});
  ASSERT_EQ(groups.size(), 6u);
  EXPECT_EQ(groups[0].related_pin, "A");
  EXPECT_EQ(groups[0].sense, ct::TimingSense::positive_unate);
  EXPECT_EQ(whens(groups[0]), (std::vector<std::string>{"!B&!CIN", "B&CIN"}));
  EXPECT_EQ(groups[1].sense, ct::TimingSense::negative_unate);
  EXPECT_EQ(whens(groups[1]), (std::vector<std::string>{"!B&CIN", "B&!CIN"}));
  EXPECT_EQ(groups[5].related_pin, "CIN");
  EXPECT_EQ(groups[5].sense, ct::TimingSense::negative_unate);
}

TEST(ArcEnumeration, FullAdderCarryIsPositiveUnate) {
  auto groups = ct::enumerate_arcs("COUT", ct::Function("(A&B) | (A&CIN) | (B&CIN)"), {"A", "B", "CIN"});
  ASSERT_EQ(groups.size(), 3u);
  EXPECT_EQ(groups[0].sense, ct::TimingSense::positive_unate);
  EXPECT_EQ(whens(groups[0]), (std::vector<std::string>{"!B&CIN", "B&!CIN"}));
}

TEST(ArcEnumeration, InputWithoutEffectGetsNoGroup) {
  auto groups = ct::enumerate_arcs("X", ct::Function("A | (B&!B)"), {"A", "B"});
  ASSERT_EQ(groups.size(), 1u);
  EXPECT_EQ(groups[0].related_pin, "A");
  // an input the function does not name at all
  groups = ct::enumerate_arcs("X", ct::Function("!A"), {"A", "B"});
  ASSERT_EQ(groups.size(), 1u);
  EXPECT_EQ(whens(groups[0]), (std::vector<std::string>{"!B", "B"}));
  EXPECT_TRUE(ct::enumerate_arcs("X", ct::Function("1"), {"A"}).empty());
}

TEST(ArcEnumeration, UnknownPinFails) {
  EXPECT_THROW(ct::enumerate_arcs("Y", ct::Function("(!A1&!B1) | (!A2&!B1)"), {"A1", "A2"}), ct::Error);
  EXPECT_THROW(ct::enumerate_arcs("Q", ct::Function("IQ"), {"D", "CLK"}), ct::Error);
}

TEST(ArcEnumeration, RepeatedInputFails) {
  EXPECT_THROW(ct::enumerate_arcs("X", ct::Function("A&B"), {"A", "B", "A"}), ct::Error);
}

TEST(ArcEnumeration, InputLimit) {
  std::vector<std::string> inputs;
  std::string text;
  for (std::size_t i = 0; i < ct::max_arc_inputs; ++i) {
    inputs.push_back("I" + std::to_string(i));
    text += (text.empty() ? "" : "&") + inputs.back();
  }
  // at the limit: each input of a wide AND has one state, the others at 1
  auto groups = ct::enumerate_arcs("X", ct::Function(text), inputs);
  ASSERT_EQ(groups.size(), ct::max_arc_inputs);
  EXPECT_EQ(groups[0].states.size(), 1u);
  // one past the limit
  inputs.push_back("I" + std::to_string(ct::max_arc_inputs));
  EXPECT_THROW(ct::enumerate_arcs("X", ct::Function(text), inputs), ct::Error);
}
