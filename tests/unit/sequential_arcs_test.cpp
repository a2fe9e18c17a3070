// ---------------------------------------------------------------------------
// sequential_arcs_test.cpp - clock-to-Q and clear arcs of flops
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <memory>

#include "core/types.h"
#include "deck/flop_deck.h"
#include "logic/function.h"
#include "logic/sequential_arcs.h"
#include "test_support.h"

using namespace ct;
using ct::test::expect_error;

namespace {

// A flop of the kit's ff group, output Q = `output_function`
std::vector<ArcGroup> flop_arcs(const std::string& output_function, const std::string& next_state,
                                const std::string& clear, const std::vector<std::string>& inputs) {
  const Function output(output_function);
  const Function next(next_state);
  std::unique_ptr<Function> clear_function;
  if (!clear.empty()) clear_function = std::make_unique<Function>(clear);
  return enumerate_sequential_arcs("Q", output, {"CLK", &next, clear_function.get()}, inputs);
}

}  // namespace

// Side levels and senses below are worked out by hand from each next_state
TEST(SequentialArcs, ResetFlopClockAndClearArcs) {
  const auto groups = flop_arcs("IQ", "D", "!RESET_B", {"CLK", "D", "RESET_B"});
  ASSERT_EQ(groups.size(), 2u);
  const ArcState& clocked = groups[0].states.at(0);
  EXPECT_EQ(groups[0].related_pin, "CLK");
  EXPECT_EQ(groups[0].sense, TimingSense::non_unate);
  EXPECT_EQ(clocked.timing_type, "rising_edge");
  EXPECT_EQ(clocked.data_pin, "D");
  EXPECT_TRUE(clocked.data_level_for_one);
  EXPECT_FALSE(clocked.output_inverted);
  EXPECT_EQ(clocked.when(), "RESET_B");

  const ArcState& clear = groups[1].states.at(0);
  EXPECT_EQ(groups[1].related_pin, "RESET_B");
  EXPECT_EQ(clear.timing_type, "clear");
  EXPECT_FALSE(clear.related_asserts_high);
  EXPECT_EQ(clear.sense, TimingSense::positive_unate);
  EXPECT_EQ(clear.when(), "");
  EXPECT_EQ(flop_table_names(clear), (std::vector<std::string>{"cell_fall", "fall_transition"}));
  EXPECT_EQ(flop_table_names(clocked),
            (std::vector<std::string>{"cell_rise", "rise_transition", "cell_fall", "fall_transition"}));
}

TEST(SequentialArcs, EnableFlopHoldsDeHigh) {
  const auto groups = flop_arcs("IQ", "(D&DE) | (IQ&!DE)", "", {"CLK", "D", "DE"});
  ASSERT_EQ(groups.size(), 1u);
  EXPECT_EQ(groups[0].states.at(0).data_pin, "D");
  EXPECT_EQ(groups[0].states.at(0).when(), "DE");
}

TEST(SequentialArcs, ScanFlopHoldsScanLow) {
  const auto groups = flop_arcs("IQ", "(D&!SCE) | (SCD&SCE)", "", {"CLK", "D", "SCD", "SCE"});
  ASSERT_EQ(groups.size(), 1u);
  EXPECT_EQ(groups[0].states.at(0).data_pin, "D");
  EXPECT_EQ(groups[0].states.at(0).when(), "!SCD&!SCE");
}

TEST(SequentialArcs, InvertedOutputAndActiveHighClear) {
  const auto groups = flop_arcs("IQ_N", "!D", "RST", {"CLK", "D", "RST"});
  ASSERT_EQ(groups.size(), 2u);
  const ArcState& clocked = groups[0].states.at(0);
  EXPECT_TRUE(clocked.output_inverted);
  EXPECT_FALSE(clocked.data_level_for_one);
  EXPECT_EQ(clocked.when(), "!RST");
  // Pulse 1 stores IQ = 1, so IQ_N falls first
  EXPECT_EQ(flop_table_names(clocked),
            (std::vector<std::string>{"cell_fall", "fall_transition", "cell_rise", "rise_transition"}));
  const ArcState& clear = groups[1].states.at(0);
  EXPECT_TRUE(clear.related_asserts_high);
  // RST rising clears IQ, so IQ_N rises: positive_unate
  EXPECT_EQ(clear.sense, TimingSense::positive_unate);
  EXPECT_EQ(flop_table_names(clear), (std::vector<std::string>{"cell_rise", "rise_transition"}));
  // Q = IQ with an active-high clear falls as RST rises
  const auto plain = flop_arcs("IQ", "D", "RST", {"CLK", "D", "RST"});
  EXPECT_EQ(plain[1].states.at(0).sense, TimingSense::negative_unate);
}

TEST(SequentialArcs, FaultsFail) {
  expect_error([] { flop_arcs("D", "D", "", {"CLK", "D"}); }, "is not IQ or IQ_N");
  expect_error([] { flop_arcs("IQ&!IQ", "D", "", {"CLK", "D"}); }, "is constant");
  expect_error([] { flop_arcs("IQ", "D^IQ", "", {"CLK", "D"}); }, "set by no single input");
  expect_error([] { flop_arcs("IQ", "D", "!RESET_B&RESET_B", {"CLK", "D", "RESET_B"}); }, "never asserted");
  expect_error([] { flop_arcs("IQ", "D", "RESET_B|!RESET_B", {"CLK", "D", "RESET_B"}); },
               "asserted at every level");
  expect_error([] { flop_arcs("IQ", "D", "", {"D"}); }, "clock CLK is not an input");
  expect_error([] { flop_arcs("IQ", "D&E", "", {"CLK", "D"}); }, "which is not an input");
}

TEST(SequentialArcs, ClockPulsesStoreZeroThenCaptureBoth) {
  const std::vector<ClockPulse> pulses = clock_q_pulses();
  ASSERT_EQ(pulses.size(), 3u);
  EXPECT_FALSE(pulses[0].measured);
  EXPECT_FALSE(pulses[0].stored_iq);
  EXPECT_TRUE(pulses[1].measured);
  EXPECT_TRUE(pulses[1].stored_iq);
  EXPECT_TRUE(pulses[2].measured);
  EXPECT_FALSE(pulses[2].stored_iq);
}
