// ---------------------------------------------------------------------------
// deck_constraint_test.cpp - setup and hold decks of flop pins
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "core/types.h"
#include "deck/constraint_deck.h"
#include "deck/load_delay_deck.h"
#include "logic/function.h"
#include "logic/sequential_arcs.h"
#include "test_support.h"

using namespace ct;
using ct::test::expect_error;

namespace {

ArcState rising_edge_state(const std::string& next_state_text) {
  const Function output("IQ"), next_state(next_state_text), clear("!RESET_B");
  return enumerate_sequential_arcs("Q", output, {"CLK", &next_state, &clear}, {"CLK", "D", "RESET_B"})[0].states.at(0);
}

ConstraintDeckInputs dfrtp_4_inputs(const std::string& template_name, const std::string& timing_type, bool data_rises,
                                    const std::string& next_state = "D") {
  ConstraintDeckInputs inputs;
  LoadDelayDeckInputs& cell = inputs.cell;
  cell.template_text = read_deck_template(CT_SOURCE_DIR "/decks/" + template_name);
  cell.state = rising_edge_state(next_state);
  cell.cell = "sky130_fd_sc_hd__dfrtp_4";
  cell.ports = ct::test::kit_ports(cell.cell);
  cell.netlist_path = "/tmp/dfrtp_4.spice";
  cell.model_lib_path = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice";
  cell.corner = {"tt_025C_1v80", "tt", 1.8, 25.0, "", ""};
  ct::test::set_kit_thresholds(cell.header);
  cell.settings = {0.2, 1.0, 2.0, 10.0, 0.12, 1.97, 1.0, 3};
  inputs.timing_type = timing_type;
  inputs.data_rises = data_rises;
  inputs.search = {-1.5, 2.5, 12, 10, 0.005, 3, 4, true, 0.1, 8};
  return inputs;
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

const std::vector<ConstraintDeckPoint> first_entry = {deck_point(0.01, 0.01)};

}  // namespace

// Levels: setup captures the level the data edge moves to, hold the one it leaves

TEST(DeckConstraint, SetupRiseCapturesOneAfterStoringZero) {
  const std::string deck = write_constraint_deck(dfrtp_4_inputs("constraint.sp", "setup_rising", true), first_entry);
  EXPECT_EQ(deck.rfind("setup_rising of D on sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80", 0), 0u) << "title line first";
  EXPECT_TRUE(has(deck, "let data_stored_v = 0\nlet data_captured_v = 1.8\nlet q_stored_v = 0\nlet q_captured_v = 1.8\nlet is_hold = 0\n")) << deck;
  EXPECT_TRUE(has(deck, "let data_ramp_ns = data_slew_ns * rise_ramp_per_slew\n"));
  EXPECT_TRUE(has(deck, "let prepare_ramp_ns = data_slew_ns * fall_ramp_per_slew\n"));
  EXPECT_TRUE(has(deck, "TARG v(Q) VAL=$&output_rise_v rise=1"));
  EXPECT_TRUE(has(deck, "\nVRESET_B RESET_B 0 1.8\n"));
  EXPECT_TRUE(has(deck, "\nCLOAD Q 0 0.005p\n"));
  EXPECT_TRUE(has(deck, "let clock_slews_ns = vector(2)\n"));
  EXPECT_TRUE(has(deck, "let clock_slews_ns[0] = 0.01\nlet data_slews_ns[0] = 0.01\n"
                        "let second_searches[0] = 1\nlet first_centre_points[0] = -1\n"));
  EXPECT_TRUE(has(deck, "let window_low_base_ns = -1.5\nlet window_high_base_ns = 2.5\nlet base_steps = 12\n"
                        "let max_window_widenings = 3\nlet max_reference_moves = 4\nlet pushout_pct = 10\n"))
      << deck;
  EXPECT_TRUE(has(deck, "foreach point 0\n"));
  EXPECT_TRUE(has(deck, "Clock pulse 0 stores IQ = 0, pulse 1\n* must capture 1.")) << "the header comment";
  EXPECT_FALSE(has(deck, "{{"));
}

TEST(DeckConstraint, HoldRiseCapturesZeroAfterStoringOne) {
  const std::string deck = write_constraint_deck(dfrtp_4_inputs("constraint.sp", "hold_rising", true), first_entry);
  EXPECT_TRUE(has(deck, "let data_stored_v = 1.8\nlet data_captured_v = 0\nlet q_stored_v = 1.8\nlet q_captured_v = 0\nlet is_hold = 1\n")) << deck;
  EXPECT_TRUE(has(deck, "let data_ramp_ns = data_slew_ns * rise_ramp_per_slew\n"));
  EXPECT_TRUE(has(deck, "TARG v(Q) VAL=$&output_fall_v fall=1"));
  EXPECT_TRUE(has(deck, "Clock pulse 0 stores IQ = 1, pulse 1\n* must capture 0.")) << "the header comment";
}

TEST(DeckConstraint, FallingDataEdgesTurnTheLevelsOver) {
  const std::string setup = write_constraint_deck(dfrtp_4_inputs("constraint.sp", "setup_rising", false), first_entry);
  EXPECT_TRUE(has(setup, "let data_stored_v = 1.8\nlet data_captured_v = 0\nlet q_stored_v = 1.8\nlet q_captured_v = 0\n"));
  EXPECT_TRUE(has(setup, "let data_ramp_ns = data_slew_ns * fall_ramp_per_slew\n"));
  const std::string hold = write_constraint_deck(dfrtp_4_inputs("constraint.sp", "hold_rising", false), first_entry);
  EXPECT_TRUE(has(hold, "let data_stored_v = 0\nlet data_captured_v = 1.8\nlet q_stored_v = 0\nlet q_captured_v = 1.8\n"));
  EXPECT_TRUE(has(hold, "TARG v(Q) VAL=$&output_rise_v rise=1"));
}

// A next_state of !D stores 1 with D low, so Q follows the other level
TEST(DeckConstraint, InvertingDataPinTurnsTheOutputOver) {
  const ConstraintLevels levels = constraint_levels(rising_edge_state("!D"), "setup_rising", true);
  EXPECT_TRUE(levels.data_captured);
  EXPECT_FALSE(levels.iq_captured);
  EXPECT_FALSE(levels.q_captured);
  const std::string deck =
      write_constraint_deck(dfrtp_4_inputs("constraint.sp", "setup_rising", true, "!D"), first_entry);
  EXPECT_TRUE(has(deck, "let data_stored_v = 0\nlet data_captured_v = 1.8\nlet q_stored_v = 1.8\nlet q_captured_v = 0\n"));
  ArcState inverted = rising_edge_state("D");
  inverted.output_inverted = true;
  EXPECT_FALSE(constraint_levels(inverted, "hold_rising", false).q_captured == constraint_levels(rising_edge_state("D"), "hold_rising", false).q_captured);
}

ConstraintDeckPoint later_point() {
  ConstraintDeckPoint point = deck_point(1.5, 0.01, SecondSearch::agreement);
  point.first_centre = {SearchCentre::Kind::point_result, 0, 0};
  point.second_centre = {SearchCentre::Kind::value, 0, 0.25};
  return point;
}

TEST(DeckConstraint, PointsListEverySearch) {
  const std::string deck = write_constraint_deck(dfrtp_4_inputs("constraint.sp", "setup_rising", true),
                                                 {deck_point(0.01, 0.5, SecondSearch::none), later_point()});
  EXPECT_TRUE(has(deck, "let second_searches = vector(3)\n"));
  EXPECT_TRUE(has(deck, "let clock_slews_ns[0] = 0.01\nlet clock_slews_ns[1] = 1.5\n"
                        "let data_slews_ns[0] = 0.5\nlet data_slews_ns[1] = 0.01\n"
                        "let second_searches[0] = 0\nlet second_searches[1] = 2\n"
                        "let first_centre_points[0] = -1\nlet first_centre_points[1] = 0\n"
                        "let first_centres_ns[0] = 0\nlet first_centres_ns[1] = 0\n"
                        "let second_centre_points[0] = -1\nlet second_centre_points[1] = -3\n"
                        "let second_centres_ns[0] = 0\nlet second_centres_ns[1] = 0.25\n"));
  EXPECT_TRUE(has(deck, "let first_pushout = 1\nlet bracket_half_ns = 0.1\nlet bracket_steps = 8\n"));
  EXPECT_TRUE(has(deck, "foreach point 0 1\n"));
}

TEST(DeckConstraint, DirectRunsAtTheirOffsetsAndLoads) {
  const std::string deck = write_constraint_direct_deck(dfrtp_4_inputs("constraint_direct.sp", "hold_rising", false),
                                                        deck_point(0.01, 0.5), 1,
                                                        {{2.5, 0.005}, {2.5, 0.0}, {-0.0400390625, 0.005}});
  EXPECT_EQ(deck.rfind("hold_rising of D on sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80, direct runs", 0), 0u);
  EXPECT_TRUE(has(deck, "let run_offsets_ns = vector(4)\nlet run_loads_pf = vector(4)\n")) << deck;
  EXPECT_TRUE(has(deck, "let run_offsets_ns[0] = 2.5\nlet run_offsets_ns[1] = 2.5\nlet run_offsets_ns[2] = -0.0400390625\n"
                        "let run_loads_pf[0] = 0.005\nlet run_loads_pf[1] = 0\nlet run_loads_pf[2] = 0.005\n"));
  EXPECT_TRUE(has(deck, "foreach run 0 1 2\n"));
  EXPECT_TRUE(has(deck, "let window_doublings = 1\n"));
  EXPECT_TRUE(has(deck, "let clock_slew_ns = 0.01\nlet data_slew_ns = 0.5\n"));
  EXPECT_TRUE(has(deck, "let is_hold = 1\n"));
  EXPECT_FALSE(has(deck, "{{"));
}

// Both decks place capture_s by the same lead_ns: the offset, but never
// less than the first window's high end, so the clock's low phase inside the
// first window stays as it was and a direct run repeats a search step at
// the same offset. The made-up flops of the session tests hold no state
// across the low phase, so only the deck text shows the floor.
TEST(DeckConstraint, LeadNeverShortensBelowTheFirstWindow) {
  const std::string search = write_constraint_deck(dfrtp_4_inputs("constraint.sp", "hold_rising", true), first_entry);
  const std::string direct = write_constraint_direct_deck(dfrtp_4_inputs("constraint_direct.sp", "hold_rising", true),
                                                          deck_point(0.01, 0.5), 0, {{2.5, 0.005}});
  for (const auto& [deck, floor] : {std::pair{&search, "window_high_base_ns"}, std::pair{&direct, "window_high_ns"}}) {
    const std::string rule = std::string("let lead_ns = abs(offset_ns)\n") + (deck == &search ? "    " : "  ") +
                             "if lead_ns lt " + floor + "\n";
    EXPECT_TRUE(has(*deck, rule)) << *deck;
    EXPECT_TRUE(has(*deck, std::string("let lead_ns = ") + floor + "\n")) << *deck;
    EXPECT_TRUE(has(*deck, "let capture_s = pulse_0_low_s + (clock_rise_ramp_ns + lead_ns + data_ramp_ns + 2 * "
                           "prepare_ramp_ns) * 1e-9\n"));
    EXPECT_TRUE(has(*deck, "let prepare_start_s = capture_s - (lead_ns + data_ramp_ns + prepare_ramp_ns + "
                           "prepare_ramp_ns * prepare_share) * 1e-9\n"));
  }
  EXPECT_TRUE(has(direct, "let window_high_ns = 2.5\n"));
  EXPECT_TRUE(has(search, "let window_high_base_ns = 2.5\n"));
}

// Refusals

TEST(DeckConstraint, WrongStateOrTypeIsRefused) {
  ConstraintDeckInputs inputs = dfrtp_4_inputs("constraint.sp", "recovery_rising", true);
  expect_error([&] { write_constraint_deck(inputs, first_entry); }, "neither setup_rising nor hold_rising");
  inputs.timing_type = "setup_rising";
  inputs.cell.state.timing_type = "clear";
  expect_error([&] { write_constraint_deck(inputs, first_entry); }, "no rising_edge state");
  inputs = dfrtp_4_inputs("constraint.sp", "setup_rising", true);
  inputs.cell.state.data_pin.clear();
  expect_error([&] { write_constraint_deck(inputs, first_entry); }, "no rising_edge state");
  expect_error([&] { constraint_levels(rising_edge_state("D"), "hold_falling", true); }, "neither");
}

TEST(DeckConstraint, PointFaultsAreRefused) {
  const ConstraintDeckInputs inputs = dfrtp_4_inputs("constraint.sp", "setup_rising", true);
  expect_error([&] { write_constraint_deck(inputs, {}); }, "no point");
  ConstraintDeckPoint later = deck_point(0.5, 0.01);
  later.first_centre = {SearchCentre::Kind::point_result, 1, 0};
  expect_error([&] { write_constraint_deck(inputs, {deck_point(0.01, 0.01), later}); }, "no earlier point");
  later.first_centre = {SearchCentre::Kind::point_result, 0, 0};
  EXPECT_NO_THROW(write_constraint_deck(inputs, {deck_point(0.01, 0.01), later}));
  later.first_centre = {SearchCentre::Kind::first_result, 0, 0};
  expect_error([&] { write_constraint_deck(inputs, {deck_point(0.01, 0.01), later}); }, "centred on its own result");
  later.first_centre = {};
  later.second_centre = {SearchCentre::Kind::point_result, 0, 0};
  const ConstraintDeckPoint first_only = deck_point(0.01, 0.01, SecondSearch::none);
  expect_error([&] { write_constraint_deck(inputs, {first_only, later}); }, "runs no second search");
  EXPECT_NO_THROW(write_constraint_deck(inputs, {deck_point(0.01, 0.01), later}));
  expect_error([&] { write_constraint_deck(inputs, {deck_point(0.0, 0.01)}); }, "not positive");
  expect_error([&] { write_constraint_deck(inputs, {deck_point(0.01, -0.5)}); }, "not positive");
}

// Each bound just past its limit fails, and at its limit passes
TEST(DeckConstraint, SearchSettingsPastTheirLimitsAreRefused) {
  auto with = [](auto change) {
    ConstraintDeckInputs inputs = dfrtp_4_inputs("constraint.sp", "setup_rising", true);
    change(inputs.search);
    return inputs;
  };
  EXPECT_NO_THROW(write_constraint_deck(with([](ConstraintDeckSearch& search) { search.window_low_ns = -5.5; }), first_entry));
  EXPECT_NO_THROW(write_constraint_deck(with([](ConstraintDeckSearch& search) { search.window_low_ns = 2.499; }), first_entry));
  expect_error([&] { write_constraint_deck(with([](ConstraintDeckSearch& search) { search.window_low_ns = 2.5; }), first_entry); },
               "window_low_ns");
  expect_error([&] { write_constraint_deck(with([](ConstraintDeckSearch& search) { search.window_high_ns = 0; }), first_entry); },
               "window_high_ns");
  EXPECT_NO_THROW(write_constraint_deck(with([](ConstraintDeckSearch& search) { search.bisection_steps = 16; }), first_entry));
  expect_error([&] { write_constraint_deck(with([](ConstraintDeckSearch& search) { search.bisection_steps = 17; }), first_entry); },
               "bisection_steps = 17 and 3 widenings are not in [1, 19] steps");
  EXPECT_NO_THROW(write_constraint_deck(with([](ConstraintDeckSearch& search) {
    search.bisection_steps = 19;
    search.max_window_widenings = 0;
  }), first_entry));
  for (int widenings : {-1, 7})
    expect_error([&] { write_constraint_deck(with([=](ConstraintDeckSearch& search) { search.max_window_widenings = widenings; }), first_entry); },
                 "max_window_widenings");
  for (int moves : {-1, 11})
    expect_error([&] { write_constraint_deck(with([=](ConstraintDeckSearch& search) { search.max_reference_moves = moves; }), first_entry); },
                 "max_reference_moves");
  EXPECT_NO_THROW(write_constraint_deck(with([](ConstraintDeckSearch& search) { search.max_reference_moves = 10; }), first_entry));
  EXPECT_NO_THROW(write_constraint_deck(with([](ConstraintDeckSearch& search) { search.bisection_steps = 1; }), first_entry));
  expect_error([&] { write_constraint_deck(with([](ConstraintDeckSearch& search) { search.bisection_steps = 20; }), first_entry); },
               "bisection_steps");
  expect_error([&] { write_constraint_deck(with([](ConstraintDeckSearch& search) { search.bisection_steps = 0; }), first_entry); },
               "bisection_steps");
  expect_error([&] { write_constraint_deck(with([](ConstraintDeckSearch& search) { search.pushout_pct = 0; }), first_entry); },
               "pushout_pct");
  expect_error([&] { write_constraint_deck(with([](ConstraintDeckSearch& search) { search.q_load_pf = 0; }), first_entry); },
               "q_load_pf");
}

TEST(DeckConstraint, DirectRunFaultsAreRefused) {
  const ConstraintDeckInputs inputs = dfrtp_4_inputs("constraint_direct.sp", "setup_rising", true);
  const ConstraintDeckPoint point = deck_point(0.01, 0.01);
  expect_error([&] { write_constraint_direct_deck(inputs, point, 0, {}); }, "no run");
  expect_error([&] { write_constraint_direct_deck(inputs, point, 0, {{0.1, -0.001}}); }, "out of range");
  expect_error([&] { write_constraint_direct_deck(inputs, point, -1, {{0.1, 0.005}}); }, "window_doublings");
  expect_error([&] { write_constraint_direct_deck(inputs, point, kMaxWindowDoublings + 1, {{0.1, 0.005}}); },
               "window_doublings");
  EXPECT_NO_THROW(write_constraint_direct_deck(inputs, point, kMaxWindowDoublings, {{0.1, 0.0}}));
  expect_error([&] { write_constraint_direct_deck(inputs, deck_point(0.01, 0.0), 0, {{0.1, 0.005}}); },
               "not positive");
}
