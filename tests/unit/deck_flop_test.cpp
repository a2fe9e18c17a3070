// ---------------------------------------------------------------------------
// deck_flop_test.cpp - clock-to-Q and clear decks of flops
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>

#include "core/types.h"
#include "deck/flop_deck.h"
#include "deck/load_delay_deck.h"
#include "logic/function.h"
#include "logic/sequential_arcs.h"
#include "measure/load_delay.h"
#include "spice/session.h"
#include "spec/defaults.h"
#include "test_support.h"

namespace fs = std::filesystem;
using namespace ct;
using ct::test::expect_error;

namespace {

// dfrtp_4's arcs from its ff group, in the kit's port order
std::vector<ArcGroup> dfrtp_4_arcs() {
  const Function output("IQ"), next_state("D"), clear("!RESET_B");
  return enumerate_sequential_arcs("Q", output, {"CLK", &next_state, &clear}, {"CLK", "D", "RESET_B"});
}

LoadDelayDeckInputs dfrtp_4_inputs(const ArcState& state, const std::string& template_name) {
  LoadDelayDeckInputs inputs;
  inputs.template_text = read_deck_template(CT_SOURCE_DIR "/decks/" + template_name);
  inputs.state = state;
  inputs.cell = "sky130_fd_sc_hd__dfrtp_4";
  inputs.ports = ct::test::kit_ports(inputs.cell);
  inputs.netlist_path = "/tmp/dfrtp_4.spice";
  inputs.model_lib_path = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice";
  inputs.corner = {"tt_025C_1v80", "tt", 1.8, 25.0, "", ""};
  ct::test::set_kit_thresholds(inputs.header);
  inputs.slews_ns = {0.01, 0.5};
  inputs.loads_pf = {0.0005, 0.0016};
  inputs.settings = {0.2, 1.0, 2.0, 10.0, 0.12, 2.0, 1.0, 3};
  return inputs;
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// The made-up flops of tests/cases/spice/ct_flop.spice, run with no device
// models at the rule's window (slew 0.5 ns, 0.01 pF)
LoadDelayCell made_up_flop(const std::string& cell_name, const fs::path& folder) {
  LoadDelayCell cell = ct::test::rc_inverter(cell_name, folder, 3);
  cell.netlist_path = CT_SOURCE_DIR "/tests/cases/spice/ct_flop.spice";
  cell.ports = {"CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"};
  cell.outputs = {"Q"};
  cell.clock_q_template_path = CT_SOURCE_DIR "/decks/clock_q.sp";
  cell.clear_template_path = CT_SOURCE_DIR "/decks/clear.sp";
  cell.flop_settings = {0.2, 1.0, 2.0, 40.0, 0.12, 2.0, 1.0, 3};
  return cell;
}

}  // namespace

TEST(DeckClockQ, DrivesClockAndDataAndHoldsTheRest) {
  const ArcState clocked = dfrtp_4_arcs()[0].states.at(0);
  const std::string deck = write_clock_q_deck(dfrtp_4_inputs(clocked, "clock_q.sp"), clock_q_pulses());
  EXPECT_EQ(deck.rfind("Clock to Q of sky130_fd_sc_hd__dfrtp_4", 0), 0u) << "title line first";
  EXPECT_TRUE(has(deck, "\nVCLK CLK 0 pwl(0 0 1n 0)\n"));
  EXPECT_TRUE(has(deck, "\nVD D 0 pwl(0 0 1n 0)\n"));
  EXPECT_TRUE(has(deck, "\nVRESET_B RESET_B 0 1.8\n"));
  EXPECT_TRUE(has(deck, "\nX1 CLK D RESET_B VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfrtp_4\n"));
  // D stores 0, then captures 1, then 0; Q rises on pulse 1 and falls on pulse 2
  EXPECT_TRUE(has(deck, "let data_0_v = 0\nlet data_1_v = 1.8\nlet data_2_v = 0\n")) << deck;
  EXPECT_TRUE(has(deck, "let rail_0_v = 0\nlet rail_1_v = 1.8\nlet rail_2_v = 0\n"));
  EXPECT_TRUE(has(deck, "TARG v(Q) VAL=$&output_rise_v rise=1 TD=$&pulse_1_s"));
  EXPECT_TRUE(has(deck, "TARG v(Q) VAL=$&output_fall_v fall=1 TD=$&pulse_2_s"));
  EXPECT_TRUE(has(deck, "echo CT slew_ns=$slew_ns load_pf=$load_pf cell_rise_ns=$&cell_rise_ns "
                        "rise_transition_ns=$&rise_transition_ns cell_fall_ns=$&cell_fall_ns "
                        "fall_transition_ns=$&fall_transition_ns"));
  EXPECT_FALSE(has(deck, "{{"));
}

TEST(DeckClockQ, InvertedOutputSwapsTheEdges) {
  ArcState clocked = dfrtp_4_arcs()[0].states.at(0);
  clocked.output_inverted = true;
  const std::string deck = write_clock_q_deck(dfrtp_4_inputs(clocked, "clock_q.sp"), clock_q_pulses());
  EXPECT_TRUE(has(deck, "let rail_0_v = 1.8\nlet rail_1_v = 0\nlet rail_2_v = 1.8\n"));
  EXPECT_TRUE(has(deck, "TARG v(Q) VAL=$&output_fall_v fall=1 TD=$&pulse_1_s"));
  EXPECT_TRUE(has(deck, "cell_fall_ns=$&cell_fall_ns fall_transition_ns=$&fall_transition_ns cell_rise_ns"));
}

TEST(DeckClockQ, PulseStoringTheHeldValueIsRefused) {
  const ArcState clocked = dfrtp_4_arcs()[0].states.at(0);
  const LoadDelayDeckInputs inputs = dfrtp_4_inputs(clocked, "clock_q.sp");
  // Pulse 1 stores the 0 that pulse 0 left, then pulse 2 repeats pulse 1
  expect_error([&] { write_clock_q_deck(inputs, {{false, false}, {false, true}, {true, true}}); },
               "pulse 1 stores IQ = 0, the value already stored, so Q has no edge");
  expect_error([&] { write_clock_q_deck(inputs, {{false, false}, {true, true}, {true, true}}); },
               "pulse 2 stores IQ = 1, the value already stored");
  expect_error([&] { write_clock_q_deck(inputs, {{true, false}, {true, true}, {false, true}}); },
               "pulse 1 stores IQ = 1, the value already stored");
  expect_error([&] { write_clock_q_deck(inputs, {{false, true}, {true, true}, {false, true}}); }, "three clock pulses");
  expect_error([&] { write_clock_q_deck(inputs, {{false, false}, {true, true}}); }, "three clock pulses");
}

TEST(DeckClockQ, WrongArcKindIsRefused) {
  const auto groups = dfrtp_4_arcs();
  const ArcState& clocked = groups[0].states.at(0);
  const ArcState& clear = groups[1].states.at(0);
  expect_error([&] { write_clock_q_deck(dfrtp_4_inputs(clear, "clock_q.sp"), clock_q_pulses()); },
               "no rising_edge arc");
  expect_error([&] { write_clear_deck(dfrtp_4_inputs(clocked, "clear.sp")); }, "no clear arc");
  expect_error([&] { write_load_delay_deck(dfrtp_4_inputs(clocked, "load_delay.sp")); }, "the flop decks measure");
  ArcState no_data = clocked;
  no_data.data_pin.clear();
  expect_error([&] { write_clock_q_deck(dfrtp_4_inputs(no_data, "clock_q.sp"), clock_q_pulses()); },
               "names no clock or data pin");
}

TEST(DeckClear, StoresOneThenAssertsTheClear) {
  const ArcState clear = dfrtp_4_arcs()[1].states.at(0);
  const std::string deck = write_clear_deck(dfrtp_4_inputs(clear, "clear.sp"));
  EXPECT_EQ(deck.rfind("Clear of sky130_fd_sc_hd__dfrtp_4", 0), 0u);
  EXPECT_TRUE(has(deck, "\nVD D 0 1.8\n")) << deck;
  EXPECT_TRUE(has(deck, "\nVRESET_B RESET_B 0 pwl(0 0 1n 0)\n"));
  EXPECT_TRUE(has(deck, "let released_v = 1.8\nlet asserted_v = 0\n"));
  EXPECT_TRUE(has(deck, "let stored_rail_v = 1.8\nlet cleared_rail_v = 0\n"));
  EXPECT_TRUE(has(deck, "TRIG v(RESET_B) VAL=$&input_fall_v fall=1 TD=$&assert_s TARG v(Q) VAL=$&output_fall_v fall=1"));
  EXPECT_TRUE(has(deck, "let ramp_ns = $slew_ns * fall_ramp_per_slew"));
  EXPECT_TRUE(has(deck, "cell_fall_ns=$&cell_fall_ns fall_transition_ns=$&fall_transition_ns"));
}

// Hand calculation: every switch acts at its control's 50% crossing, so the
// output starts its RC edge there; delay 0.8 ns x ln 2 = 0.5545 ns and a
// 20%-80% transition of 0.8 ns x ln 4 = 1.1090 ns, on both edges
TEST(DeckClockQ, MadeUpFlopMatchesTheHandCalculation) {
  const fs::path folder = ct::test::scratch("made_up_clock_q");
  const LoadDelayCell cell = made_up_flop("ct_flop", folder);
  const auto groups = dfrtp_4_arcs();
  Cache cache((folder / "cache").string(), "ngspice", false, folder.string());
  const auto points = measure_load_delay_blocks(
      cell, {{groups[0].states[0], {0.5}, {0.01}, ""}, {groups[1].states[0], {0.5}, {0.01}, ""}}, cache, {"ngspice", 2});
  const double delay_ns = 0.8 * std::log(2.0), transition_ns = 0.8 * std::log(4.0);
  const auto& clocked = points.at(0).values_ns.at({0.5, 0.01});
  EXPECT_NEAR(clocked.at("cell_rise"), delay_ns, 0.01 * delay_ns);
  EXPECT_NEAR(clocked.at("cell_fall"), delay_ns, 0.01 * delay_ns);
  EXPECT_NEAR(clocked.at("rise_transition"), transition_ns, 0.01 * transition_ns);
  EXPECT_NEAR(clocked.at("fall_transition"), transition_ns, 0.01 * transition_ns);
  const auto& cleared = points.at(1).values_ns.at({0.5, 0.01});
  EXPECT_EQ(cleared.size(), 2u);
  EXPECT_NEAR(cleared.at("cell_fall"), delay_ns, 0.01 * delay_ns);
  EXPECT_NEAR(cleared.at("fall_transition"), transition_ns, 0.01 * transition_ns);
}

// A clear that never moves Q leaves its delay measure without an edge: the
// session fails, nothing is cached and no value is filled in
TEST(DeckClear, OutputWithoutClearEdgeFails) {
  const fs::path folder = ct::test::scratch("no_clear_edge");
  const LoadDelayCell cell = made_up_flop("ct_flop_no_clear", folder);
  const auto groups = dfrtp_4_arcs();
  Cache cache((folder / "cache").string(), "ngspice", false, folder.string());
  expect_error([&] { measure_load_delay_blocks(cell, {{groups[1].states[0], {0.5}, {0.01}, ""}}, cache, {"ngspice", 1}); },
               "clear_RESET_B_Q");
  EXPECT_EQ(ct::test::cache_entries(folder / "cache"), 0u);
}

// A next_state of !D stores 1 with D low, so every data level turns over
TEST(DeckClockQ, InvertingDataPinTurnsTheDataLevelsOver) {
  const Function output("IQ"), next_state("!D"), clear("!RESET_B");
  const auto groups =
      enumerate_sequential_arcs("Q", output, {"CLK", &next_state, &clear}, {"CLK", "D", "RESET_B"});
  const std::string clock_q = write_clock_q_deck(dfrtp_4_inputs(groups[0].states.at(0), "clock_q.sp"), clock_q_pulses());
  EXPECT_TRUE(has(clock_q, "let data_0_v = 1.8\nlet data_1_v = 0\nlet data_2_v = 1.8\n")) << clock_q;
  EXPECT_TRUE(has(clock_q, "let rail_0_v = 0\nlet rail_1_v = 1.8\nlet rail_2_v = 0\n"));
  const std::string clear_deck = write_clear_deck(dfrtp_4_inputs(groups[1].states.at(0), "clear.sp"));
  EXPECT_TRUE(has(clear_deck, "\nVD D 0 0\n")) << clear_deck;
}

namespace {

// One session of the kit's dfrtp_4 (plain netlist) at a 1.5 ns slew and
// 0.5 fF: a window of round numbers, where 2 ps steps from one corner of a
// source land on the next a rounding error short of it
SessionResult kit_dfrtp_4_slow_point(const ArcState& state, const std::string& template_name,
                                     const LoadDelaySettings& settings, const std::string& name) {
  const char* root = std::getenv("PDK_ROOT");
  const std::string kit = std::string(root ? root : "/opt/pdk") + "/sky130A";
  const fs::path folder = ct::test::scratch(name);
  const std::string netlist = (folder / "dfrtp_4.spice").string();
  const std::string cut = "sed -n '/^\\.subckt sky130_fd_sc_hd__dfrtp_4 /,/^\\.ends/p' " + kit +
                          "/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice > " + netlist;
  if (std::system(cut.c_str()) != 0 || fs::file_size(netlist) < 100) throw Error("cannot cut dfrtp_4 from the kit");

  LoadDelayDeckInputs inputs = dfrtp_4_inputs(state, template_name);
  inputs.netlist_path = netlist;
  inputs.model_lib_path = kit + "/libs.tech/combined/sky130.lib.spice";
  inputs.slews_ns = {1.5};
  inputs.loads_pf = {0.0005};
  inputs.settings = settings;
  Session session;
  session.name = name;
  session.run_folder = (folder / "run").string();
  session.deck_text = state.timing_type == "clear" ? write_clear_deck(inputs) : write_clock_q_deck(inputs, clock_q_pulses());
  session.expected_keys = load_delay_ct_keys(inputs.state);
  session.expected_lines = 1;
  return run_session(session, "ngspice");
}

}  // namespace

// The clear run stopped at its end, a whole number of 2 ps steps past the
// clear edge; the deck now ends on a whole number of steps from zero
TEST(DeckClear, KitDfrtp4SlowResetRunsToTheEnd) {
  const SessionResult result = kit_dfrtp_4_slow_point(dfrtp_4_arcs()[1].states.at(0), "clear.sp",
                                                      {0.2, 1.0, 2.0, 10.0, 0.12, 2.0, 1.0, 3}, "kit_dfrtp_4_clear");
  ASSERT_TRUE(result.ok) << result.failure;
  EXPECT_GT(result.records.at(0).at("cell_fall_ns"), 0.5);
  EXPECT_LT(result.records.at(0).at("cell_fall_ns"), 1.2);
}

// With [clock_q] as spec/defaults.toml gives it; 2 ps steps stopped this
// run at the fall of the second clock pulse
TEST(DeckClockQ, KitDfrtp4SlowClockRunsWithTheProjectStep) {
  const Defaults defaults = read_defaults({CT_SOURCE_DIR "/spec/defaults.toml"});
  const SessionResult result =
      kit_dfrtp_4_slow_point(dfrtp_4_arcs()[0].states.at(0), "clock_q.sp", defaults.clock_q, "kit_dfrtp_4_clock_q");
  ASSERT_TRUE(result.ok) << result.failure;
  EXPECT_GT(result.records.at(0).at("cell_rise_ns"), 0.2);
  EXPECT_GT(result.records.at(0).at("cell_fall_ns"), 0.2);
}
