// ---------------------------------------------------------------------------
// path_deck_test.cpp - chained-netlist deck of a timed path
// ---------------------------------------------------------------------------
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "core/types.h"
#include "deck/load_delay_deck.h"
#include "liberty/kit_reader.h"
#include "paths/path_deck.h"
#include "paths/timed_path.h"
#include "paths/verilog_reader.h"
#include "test_support.h"

using ct::test::expect_error;

namespace {

const std::string case_folder = CT_SOURCE_DIR "/tests/cases/paths_check/";

// ha_wire.v with a wire on n1, from u1 to the half adder u2 whose COUT is open
ct::TimedPath ha_wire_path() {
  const ct::KitLiberty liberty(case_folder + "cells.lib", ct::LibertyOrigin::written);
  std::map<std::string, ct::KitCell> library;
  for (const std::string& cell : liberty.cell_names()) library.emplace(cell, liberty.cell(cell));
  ct::PathSpec spec;
  spec.name = "ha_wire";
  spec.verilog_path = case_folder + "ha_wire.v";
  spec.from_port = "a";
  spec.to_port = "y";
  spec.case_levels = {{"hold_0", false}, {"hold_1", true}};
  spec.wires = {{"n1", 250, 25, 4}};
  spec.spef_path = "ha_wire.spef";
  return ct::build_timed_path(spec, ct::read_structural_verilog(spec.verilog_path), library);
}

ct::PathDeckInputs ha_wire_inputs() {
  ct::PathDeckInputs inputs;
  inputs.template_text = ct::read_deck_template(CT_SOURCE_DIR "/decks/path.sp");
  inputs.path = ha_wire_path();
  inputs.kind = "rc";
  inputs.netlist_paths = {{"test_a21oi", "/nets/test_a21oi.spice"}, {"test_ha", "/nets/test_ha.spice"}};
  inputs.cell_ports = {{"test_a21oi", {"A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"}},
                       {"test_ha", {"A", "B", "COUT", "VGND", "VNB", "VPB", "VPWR", "SUM"}}};
  inputs.model_lib_path = "/pdk/sky130.lib.spice";
  inputs.corner = {"tt_025C_1v80", "tt", 1.8, 25.0, "", ""};
  ct::test::set_kit_thresholds(inputs.header);
  inputs.header.output_threshold_pct_rise = 45;
  inputs.header.output_threshold_pct_fall = 55;
  inputs.slews_ns = {0.1, 0.6};
  inputs.loads_pf = {0.005, 0.03};
  inputs.settings = {0.2, 2.0, 2.0, 40.0, 0.02, 2.0, 1.0, 3};
  return inputs;
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::size_t count(const std::string& text, const std::string& part) {
  std::size_t found = 0;
  for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++found;
  return found;
}

// Keys of the deck's CT line, in print order
std::vector<std::string> ct_line_keys(const std::string& deck) {
  const std::size_t at = deck.find("echo CT ");
  if (at == std::string::npos) return {};
  std::istringstream words(deck.substr(at + 8, deck.find('\n', at) - at - 8));
  std::vector<std::string> keys;
  for (std::string word; words >> word;) keys.push_back(word.substr(0, word.find('=')));
  return keys;
}

}  // namespace

// ---------------------------------------------------------------------------
// Deck text
// ---------------------------------------------------------------------------

TEST(PathDeck, OneIncludePerCell) {
  const std::string deck = ct::write_path_deck(ha_wire_inputs());
  EXPECT_EQ(count(deck, ".include "), 2u);
  EXPECT_TRUE(has(deck, "\n.include \"/nets/test_a21oi.spice\"\n"));
  EXPECT_TRUE(has(deck, "\n.include \"/nets/test_ha.spice\"\n"));
  EXPECT_TRUE(has(deck, "\n.lib \"/pdk/sky130.lib.spice\" tt\n"));
  EXPECT_FALSE(has(deck, "{{"));
}

TEST(PathDeck, CaseSourcesAtRails) {
  const std::string deck = ct::write_path_deck(ha_wire_inputs());
  EXPECT_TRUE(has(deck, "\nVcase_hold_0 hold_0 0 0\n"));
  EXPECT_TRUE(has(deck, "\nVcase_hold_1 hold_1 0 1.8\n"));
  EXPECT_EQ(count(deck, "\nVcase_"), 2u);
}

TEST(PathDeck, InstancesInPortOrder) {
  const std::string deck = ct::write_path_deck(ha_wire_inputs());
  EXPECT_TRUE(has(deck, "\nXu1 a hold_1 hold_0 0 0 ct_vpwr ct_vpwr n1 test_a21oi\n"));
  EXPECT_TRUE(has(deck, "\nXu2 ct_far_n1 hold_0 ct_open_u2_COUT 0 0 ct_vpwr ct_vpwr n2 test_ha\n"));
  EXPECT_TRUE(has(deck, "\nXu3 hold_0 hold_1 n2 0 0 ct_vpwr ct_vpwr y test_a21oi\n"));
}

TEST(PathDeck, WireLadderToFarNode) {
  const std::string deck = ct::write_path_deck(ha_wire_inputs());
  EXPECT_TRUE(has(deck, "\nRw_n1_1 n1 n1#w1 62.5\n"));
  EXPECT_TRUE(has(deck, "\nRw_n1_4 n1#w3 ct_far_n1 62.5\n"));
  EXPECT_TRUE(has(deck, "\nCw_n1_0 n1 0 3.125f\n"));
  EXPECT_TRUE(has(deck, "\nCw_n1_4 ct_far_n1 0 3.125f\n"));
  EXPECT_EQ(count(deck, "\nRw_n1_"), 4u);
}

TEST(PathDeck, MeasuresFollowEdges) {
  const std::string deck = ct::write_path_deck(ha_wire_inputs());
  EXPECT_EQ(count(deck, " TRIG v(a) "), 8u);
  EXPECT_TRUE(has(deck, "let output_rise_v = vdd * 45 / 100\n"));
  EXPECT_TRUE(has(deck, "let output_fall_v = vdd * 55 / 100\n"));

  // u1 inverts; the wire's far end and the half adder's SUM (B held 0) follow it
  for (const char* point : {"1 TRIG v(a) VAL=$&input_rise_v RISE=1 TARG v(n1)",
                            "2 TRIG v(a) VAL=$&input_rise_v RISE=1 TARG v(ct_far_n1)",
                            "3 TRIG v(a) VAL=$&input_rise_v RISE=1 TARG v(n2)"})
    EXPECT_TRUE(has(deck, std::string("meas tran on_rise_") + point + " VAL=$&output_fall_v FALL=1\n")) << point;
  EXPECT_TRUE(has(deck, "meas tran on_fall_3 TRIG v(a) VAL=$&input_fall_v FALL=1 TARG v(n2) "
                        "VAL=$&output_rise_v RISE=1\n"));

  // u3 inverts again
  EXPECT_TRUE(has(deck, "meas tran on_rise_4 TRIG v(a) VAL=$&input_rise_v RISE=1 TARG v(y) "
                        "VAL=$&output_rise_v RISE=1\n"));
  EXPECT_TRUE(has(deck, "meas tran on_fall_4 TRIG v(a) VAL=$&input_fall_v FALL=1 TARG v(y) "
                        "VAL=$&output_fall_v FALL=1\n"));
  EXPECT_TRUE(has(deck, "let on_fall_4_ns = on_fall_4 * 1e9\n"));
}

TEST(PathDeck, CtFieldsMatchKeys) {
  const ct::PathDeckInputs inputs = ha_wire_inputs();
  const std::vector<std::string> keys = ct::path_ct_keys(inputs.path);
  const std::vector<std::string> expected = {
      "slew_ns",      "load_pf",      "on_rise_1_ns", "on_fall_1_ns",   "on_rise_2_ns",    "on_fall_2_ns",
      "on_rise_3_ns", "on_fall_3_ns", "on_rise_4_ns", "on_fall_4_ns",   "half_period_ns",  "window_doublings"};
  EXPECT_EQ(keys, expected);
  EXPECT_EQ(ct_line_keys(ct::write_path_deck(inputs)), expected);
}

// ---------------------------------------------------------------------------
// Bad inputs
// ---------------------------------------------------------------------------

TEST(PathDeck, MissingNetlistFails) {
  ct::PathDeckInputs inputs = ha_wire_inputs();
  inputs.netlist_paths.erase("test_ha");
  expect_error([&] { ct::write_path_deck(inputs); }, "path deck: no netlist of test_ha");
}

TEST(PathDeck, MissingPortListFails) {
  ct::PathDeckInputs inputs = ha_wire_inputs();
  inputs.cell_ports.erase("test_ha");
  expect_error([&] { ct::write_path_deck(inputs); }, "path deck: no port list of test_ha");
}

TEST(PathDeck, InputWithoutNetFails) {
  ct::PathDeckInputs inputs = ha_wire_inputs();
  for (auto& [pin, net] : inputs.path.module.instances[1].connections)
    if (pin == "B") net = "";
  expect_error([&] { ct::write_path_deck(inputs); }, "path deck: u2 input B has no net");
}

TEST(PathDeck, BadThresholdFails) {
  ct::PathDeckInputs inputs = ha_wire_inputs();
  inputs.header.output_threshold_pct_fall = 100;
  expect_error([&] { ct::write_path_deck(inputs); }, "path deck: output_threshold_pct_fall = 100 is outside (0, 100)");
}

TEST(PathDeck, EmptySlewsFail) {
  ct::PathDeckInputs inputs = ha_wire_inputs();
  inputs.slews_ns.clear();
  expect_error([&] { ct::write_path_deck(inputs); }, "path deck: no slews_ns");
}

// ---------------------------------------------------------------------------
// Paths launched by a flop
// ---------------------------------------------------------------------------

namespace {

// flop_chain.v launched by the clock of u1 or by its clear, on the writer's
// made-up dfrtp_4 and a21oi_2
ct::TimedPath flop_chain_path(ct::PathLaunch launch) {
  std::map<std::string, ct::KitCell> library;
  for (const char* name : {"writer_dfrtp_4.lib", "writer_a21oi_2.lib"}) {
    const ct::KitLiberty liberty(CT_SOURCE_DIR "/tests/cases/liberty/" + std::string(name), ct::LibertyOrigin::written);
    for (const std::string& cell : liberty.cell_names()) library.emplace(cell, liberty.cell(cell));
  }
  ct::PathSpec spec;
  spec.name = "flop_chain";
  spec.verilog_path = case_folder + "flop_chain.v";
  spec.launch = launch;
  spec.from_port = launch == ct::PathLaunch::clock ? "clk" : "reset_b";
  spec.clock_port = "clk";
  spec.data_port = "d";
  spec.to_port = "u4/D";
  spec.case_levels = {{"hold_0", false}, {"hold_1", true}};
  if (launch == ct::PathLaunch::clock) spec.case_levels.push_back({"reset_b", true});
  std::string text = ct::test::read_text(spec.verilog_path);
  return ct::build_timed_path(spec, ct::parse_structural_verilog(text, spec.verilog_path), library);
}

ct::PathDeckInputs flop_inputs(ct::PathLaunch launch) {
  ct::PathDeckInputs inputs = ha_wire_inputs();
  const std::string deck = launch == ct::PathLaunch::clock ? "clock_path.sp" : "clear_path.sp";
  inputs.template_text = ct::read_deck_template(CT_SOURCE_DIR "/decks/" + deck);
  inputs.path = flop_chain_path(launch);
  inputs.netlist_paths = {{"sky130_fd_sc_hd__dfrtp_4", "/nets/dfrtp_4.spice"},
                          {"sky130_fd_sc_hd__a21oi_2", "/nets/a21oi_2.spice"}};
  inputs.cell_ports = {{"sky130_fd_sc_hd__dfrtp_4", {"CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"}},
                       {"sky130_fd_sc_hd__a21oi_2", {"A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"}}};
  return inputs;
}

}  // namespace

TEST(PathDeck, ClockPathDeckOpensWithItsTitle) {
  const std::string deck = ct::write_clock_path_deck(flop_inputs(ct::PathLaunch::clock), ct::clock_q_pulses());
  EXPECT_EQ(deck.rfind("Timed path flop_chain launched by the clock, rc netlists at tt_025C_1v80\n* ----", 0), 0u);
  EXPECT_FALSE(has(deck, "{{"));
  EXPECT_TRUE(has(deck, "\nVclk clk 0 pwl(0 0 1n 0)\n"));
  EXPECT_TRUE(has(deck, "\nVd d 0 pwl(0 0 1n 0)\n"));
  EXPECT_TRUE(has(deck, "\nVcase_reset_b reset_b 0 1.8\n"));
  EXPECT_TRUE(has(deck, "\nXu1 clk d reset_b 0 0 ct_vpwr ct_vpwr n1 sky130_fd_sc_hd__dfrtp_4\n"));
  EXPECT_TRUE(has(deck, "\nXu4 clk n3 hold_1 0 0 ct_vpwr ct_vpwr ct_open_u4_Q sky130_fd_sc_hd__dfrtp_4\n"));
  EXPECT_TRUE(has(deck, "\nCLOAD n3 0 1f\n"));
}

TEST(PathDeck, ClockPathDeckMeasuresEachEdgeFromItsPulse) {
  const std::string deck = ct::write_clock_path_deck(flop_inputs(ct::PathLaunch::clock), ct::clock_q_pulses());

  // Pulse 1 stores 1 (Q rises), pulse 2 stores 0 (Q falls); u2 inverts, u3 inverts again
  EXPECT_TRUE(has(deck, "let data_0_v = 0\nlet data_1_v = 1.8\nlet data_2_v = 0\n"));
  EXPECT_TRUE(has(deck, "let rail_0_v = 0\nlet rail_1_v = 1.8\nlet rail_2_v = 0\n"));
  EXPECT_TRUE(has(deck, "meas tran on_rise_1 TRIG v(clk) VAL=$&input_rise_v RISE=1 TD=$&pulse_1_s TARG v(n1) "
                        "VAL=$&output_rise_v RISE=1 TD=$&pulse_1_s\n"));
  EXPECT_TRUE(has(deck, "meas tran on_fall_1 TRIG v(clk) VAL=$&input_rise_v RISE=1 TD=$&pulse_2_s TARG v(n1) "
                        "VAL=$&output_fall_v FALL=1 TD=$&pulse_2_s\n"));
  EXPECT_TRUE(has(deck, "meas tran on_rise_2 TRIG v(clk) VAL=$&input_rise_v RISE=1 TD=$&pulse_1_s TARG v(n2) "
                        "VAL=$&output_fall_v FALL=1 TD=$&pulse_1_s\n"));
  EXPECT_TRUE(has(deck, "meas tran on_fall_4 TRIG v(clk) VAL=$&input_rise_v RISE=1 TD=$&pulse_2_s TARG v(n3) "
                        "VAL=$&output_fall_v FALL=1 TD=$&pulse_2_s\n"));
  EXPECT_EQ(count(deck, "meas tran on_"), 8u);
}

TEST(PathDeck, ClockPathCtFieldsMatchKeys) {
  const ct::PathDeckInputs inputs = flop_inputs(ct::PathLaunch::clock);
  const std::vector<std::string> expected = {
      "slew_ns",      "load_pf",      "on_rise_1_ns", "on_fall_1_ns",   "on_rise_2_ns",    "on_fall_2_ns",
      "on_rise_3_ns", "on_fall_3_ns", "on_rise_4_ns", "on_fall_4_ns",   "half_period_ns",  "window_doublings"};
  EXPECT_EQ(ct::path_ct_keys(inputs.path), expected);
  EXPECT_EQ(ct_line_keys(ct::write_clock_path_deck(inputs, ct::clock_q_pulses())), expected);
}

TEST(PathDeck, ClockPathPulsesWithoutOutputEdgeFail) {
  const ct::PathDeckInputs inputs = flop_inputs(ct::PathLaunch::clock);
  expect_error([&] { ct::write_clock_path_deck(inputs, {{false, false}, {true, true}, {true, true}}); },
               "clock_path deck: pulse 2 stores IQ = 1, the value already stored, so Q has no edge");
  expect_error([&] { ct::write_clock_path_deck(inputs, {{false, false}, {false, true}, {true, true}}); },
               "clock_path deck: pulse 1 stores IQ = 0, the value already stored, so Q has no edge");
  expect_error([&] { ct::write_clock_path_deck(inputs, {{false, false}, {true, true}}); },
               "clock_path deck: three clock pulses are written, the first storing and the other two measured");
  expect_error([&] { ct::write_clock_path_deck(inputs, {{false, true}, {true, true}, {false, true}}); },
               "clock_path deck: three clock pulses are written");
}

TEST(PathDeck, ClearPathDeckMeasuresTheClearedEdge) {
  const ct::PathDeckInputs inputs = flop_inputs(ct::PathLaunch::clear);
  const std::string deck = ct::write_clear_path_deck(inputs);
  EXPECT_EQ(deck.rfind("Timed path flop_chain launched by the clear, rc netlists at tt_025C_1v80\n* ----", 0), 0u);
  EXPECT_FALSE(has(deck, "{{"));
  EXPECT_TRUE(has(deck, "\nVd d 0 1.8\n"));
  EXPECT_TRUE(has(deck, "\nVreset_b reset_b 0 pwl(0 0 1n 0)\n"));
  EXPECT_TRUE(has(deck, "let released_v = 1.8\nlet asserted_v = 0\nlet stored_rail_v = 1.8\nlet cleared_rail_v = 0\n"));
  EXPECT_TRUE(has(deck, "let ramp_ns = $slew_ns * fall_ramp_per_slew\n"));
  EXPECT_TRUE(has(deck, "meas tran on_fall_1 TRIG v(reset_b) VAL=$&input_fall_v FALL=1 TD=$&assert_s TARG v(n1) "
                        "VAL=$&output_fall_v FALL=1 TD=$&assert_s\n"));
  EXPECT_TRUE(has(deck, "meas tran on_fall_4 TRIG v(reset_b) VAL=$&input_fall_v FALL=1 TD=$&assert_s TARG v(n3) "
                        "VAL=$&output_fall_v FALL=1 TD=$&assert_s\n"));
  EXPECT_EQ(count(deck, "meas tran on_"), 4u);
  const std::vector<std::string> expected = {"slew_ns",      "load_pf",      "on_fall_1_ns",   "on_fall_2_ns",
                                             "on_fall_3_ns", "on_fall_4_ns", "half_period_ns", "window_doublings"};
  EXPECT_EQ(ct::path_ct_keys(inputs.path), expected);
  EXPECT_EQ(ct_line_keys(deck), expected);
}

TEST(PathDeck, DeckOfAnotherLaunchFails) {
  expect_error([] { ct::write_path_deck(flop_inputs(ct::PathLaunch::clock)); },
               "path deck: path flop_chain is launched by a flop");
  expect_error([] { ct::write_clock_path_deck(flop_inputs(ct::PathLaunch::clear), ct::clock_q_pulses()); },
               "clock_path deck: path flop_chain is not launched by the clock of a flop");
  expect_error([] { ct::write_clear_path_deck(flop_inputs(ct::PathLaunch::clock)); },
               "clear_path deck: path flop_chain is not launched by the clear of a flop");
  expect_error([] { ct::write_clear_path_deck(ha_wire_inputs()); },
               "clear_path deck: path ha_wire is not launched by the clear of a flop");
}
