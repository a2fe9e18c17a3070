// ---------------------------------------------------------------------------
// deck_input_cap_test.cpp - input-capacitance deck writer and run
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "core/types.h"
#include "deck/input_cap_deck.h"
#include "deck/load_delay_deck.h"
#include "measure/bisection.h"
#include "spice/session.h"
#include "test_support.h"

using namespace ct;
using ct::test::expect_error;

namespace {

// a21oi_2 pin A1 with A2 = 1 and B1 = 0, in which Y follows A1
InputCapDeckInputs a21oi_2_a1() {
  InputCapDeckInputs inputs;
  inputs.template_text = read_deck_template(CT_SOURCE_DIR "/decks/input_cap.sp");
  inputs.state = {"A1", "Y", TimingSense::negative_unate, {{"A2", true}, {"B1", false}}};
  inputs.cell = "sky130_fd_sc_hd__a21oi_2";
  inputs.ports = ct::test::kit_ports(inputs.cell);
  inputs.netlist_path = "/tmp/a21oi_2.spice";
  inputs.model_lib_path = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice";
  inputs.corner = {"tt_025C_1v80", "tt", 1.8, 25.0, "", ""};
  ct::test::set_kit_thresholds(inputs.header);
  return inputs;
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

// Writer

TEST(DeckInputCap, A21oi2PinA1Branches) {
  const std::string deck = write_input_cap_deck(a21oi_2_a1());
  // Supplies and side inputs; the measured pin and the output get no source
  EXPECT_TRUE(has(deck, "\nVVPWR VPWR 0 1.8\n"));
  EXPECT_TRUE(has(deck, "\nVVPB VPB 0 1.8\n"));
  EXPECT_TRUE(has(deck, "\nVVGND VGND 0 0\n"));
  EXPECT_TRUE(has(deck, "\nVVNB VNB 0 0\n"));
  EXPECT_TRUE(has(deck, "\nVA2 A2 0 1.8\n"));
  EXPECT_TRUE(has(deck, "\nVB1 B1 0 0\n"));
  EXPECT_FALSE(has(deck, "\nVA1 "));
  EXPECT_FALSE(has(deck, "\nVY "));
  EXPECT_TRUE(has(deck, "\n* Outputs left open: Y\n"));
  // Cell branch
  EXPECT_TRUE(has(deck, "\nVSRC_PIN src_pin 0 pwl(0 0 1n 0)\n"));
  EXPECT_TRUE(has(deck, "\nRSRC_PIN src_pin A1 10000\n"));
  EXPECT_TRUE(has(deck, "\nX1 A1 A2 B1 VGND VNB VPB VPWR Y sky130_fd_sc_hd__a21oi_2\n"));
  // Capacitor branch
  EXPECT_TRUE(has(deck, "\nVSRC_CAP src_cap 0 pwl(0 0 1n 0)\n"));
  EXPECT_TRUE(has(deck, "\nRSRC_CAP src_cap cap_pin 10000\n"));
  EXPECT_TRUE(has(deck, "\nCX cap_pin 0 1f\n"));
  // Search: 49.95 fF / 2^13 = 0.0061 fF
  EXPECT_TRUE(has(deck, "\nlet window_low_ff = 0.05\n"));
  EXPECT_TRUE(has(deck, "\nlet window_high_ff = 50\n"));
  EXPECT_TRUE(has(deck, "\nlet bisection_steps = 13\n"));
  EXPECT_TRUE(has(deck, "alter @VSRC_PIN[pwl] = ramp\n"));
  EXPECT_TRUE(has(deck, "alter @VSRC_CAP[pwl] = ramp\n"));
  EXPECT_TRUE(has(deck, "alter CX = cap_ff * 1e-15\n"));
  EXPECT_TRUE(has(deck, "destroy all\n"));
  EXPECT_TRUE(has(deck, "\n.lib \"/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"));
  EXPECT_TRUE(has(deck, "\n.include \"/tmp/a21oi_2.spice\"\n"));
  EXPECT_TRUE(has(deck, "side inputs A2&!B1, in which Y switches\n"));
  EXPECT_EQ(deck.rfind("Input capacitance of sky130_fd_sc_hd__a21oi_2 pin A1 at tt_025C_1v80\n", 0), 0u);
  EXPECT_FALSE(has(deck, "{{"));
  EXPECT_EQ(input_cap_ct_lines(a21oi_2_a1().settings), 30u);
  EXPECT_EQ(input_cap_ct_keys(),
            (std::vector<std::string>{"edge_rise", "step", "cap_ff", "t_cell_ps", "t_cap_ps", "charge_ff", "low_ff",
                                      "high_ff"}));
}

TEST(DeckInputCap, RampFromThresholdsAndDerate) {
  InputCapDeckInputs inputs = a21oi_2_a1();
  inputs.header.slew_lower_threshold_pct_rise = 10;
  inputs.header.slew_upper_threshold_pct_rise = 90;
  inputs.header.input_threshold_pct_fall = 40;
  inputs.header.slew_derate_from_library = 0.5;
  inputs.settings.slew_ns = 0.25;
  const std::string deck = write_input_cap_deck(inputs);
  EXPECT_TRUE(has(deck, "\nlet slew_ns = 0.25\n"));
  EXPECT_TRUE(has(deck, "\nlet slew_derate = 0.5\n"));
  EXPECT_TRUE(has(deck, "\nlet rise_ramp_ns = slew_ns * slew_derate * 100 / (90 - 10)\n"));
  EXPECT_TRUE(has(deck, "\nlet fall_ramp_ns = slew_ns * slew_derate * 100 / (80 - 20)\n"));
  EXPECT_TRUE(has(deck, "\nlet input_fall_v = vdd * 40 / 100\n"));
}

TEST(DeckInputCap, WriterFaultsFail) {
  InputCapDeckInputs inputs = a21oi_2_a1();
  inputs.ports.push_back("KAPWR");
  expect_error([&] { write_input_cap_deck(inputs); }, "port KAPWR");

  inputs = a21oi_2_a1();
  inputs.settings.resolution_ff = 0;
  expect_error([&] { write_input_cap_deck(inputs); }, "resolution_ff = 0 is not positive");

  inputs = a21oi_2_a1();
  inputs.settings.low_ff = inputs.settings.high_ff;
  expect_error([&] { write_input_cap_deck(inputs); }, "is not below high_ff");
  inputs.settings.low_ff = inputs.settings.high_ff + 1;
  expect_error([&] { write_input_cap_deck(inputs); }, "is not below high_ff");

  inputs = a21oi_2_a1();
  inputs.settings.source_resistance_ohm = -10000;
  EXPECT_THROW(write_input_cap_deck(inputs), Error);
  inputs = a21oi_2_a1();
  inputs.state.related_pin = "C1";
  inputs.state.side.push_back({"A1", true});
  expect_error([&] { write_input_cap_deck(inputs); }, "pin C1 is not a port");
  inputs = a21oi_2_a1();
  inputs.state.side = {{"A2", true}};  // B1 left with no role
  expect_error([&] { write_input_cap_deck(inputs); }, "port B1");
  inputs = a21oi_2_a1();
  inputs.open_outputs = {"Y"};  // already open as the state's output
  EXPECT_THROW(write_input_cap_deck(inputs), Error);
  inputs = a21oi_2_a1();
  inputs.header.input_threshold_pct_rise = 100;
  EXPECT_THROW(write_input_cap_deck(inputs), Error);
  inputs = a21oi_2_a1();
  inputs.template_text += "* {{NO_SUCH_NAME}}\n";
  EXPECT_THROW(write_input_cap_deck(inputs), Error);
}

// Run

// ct_cap_pin's pin A is a plain 2.00 fF to VGND, so the capacitor branch
// matches it at CX = 2.00 fF on both edges, and the source delivers
// 2.00 fF x vdd over each edge. The window 0.7 to 4.3 fF takes 9 midpoints
// to 0.0070 fF, and no midpoint falls on 2.00 exactly.
TEST(DeckInputCap, CapPinIsTwoFemtofarads) {
  InputCapDeckInputs inputs;
  inputs.template_text = read_deck_template(CT_SOURCE_DIR "/decks/input_cap.sp");
  inputs.state = {"A", "Y", TimingSense::negative_unate, {}};
  inputs.cell = "ct_cap_pin";
  inputs.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
  inputs.netlist_path = CT_SOURCE_DIR "/tests/cases/spice/ct_cap_pin.spice";
  inputs.model_lib_path = CT_SOURCE_DIR "/tests/cases/spice/ct_no_models.lib";
  inputs.corner = {"tt_025C_1v80", "tt", 1.8, 25.0, "", ""};
  ct::test::set_kit_thresholds(inputs.header);
  inputs.settings.low_ff = 0.7;
  inputs.settings.high_ff = 4.3;
  const InputCapSettings& settings = inputs.settings;

  Session session;
  session.name = "input_cap_ct_cap_pin_A";
  session.run_folder = ct::test::scratch("cap_pin").string();
  session.deck_text = write_input_cap_deck(inputs);
  session.expected_keys = input_cap_ct_keys();
  session.expected_lines = input_cap_ct_lines(settings);
  ASSERT_EQ(session.expected_lines, 22u);
  const SessionResult result = run_session(session, "ngspice");
  ASSERT_TRUE(result.ok) << result.failure;

  // The pin's own 50% time: a ramp of T = 0.1 / 0.6 ns into RC = 20 ps
  // crosses half the supply at t with t - RC (1 - exp(-t / RC)) = T / 2
  const double rc_ps = 10000 * 2e-15 * 1e12;
  const double ramp_ps = 100 / 0.6;
  double crossing_ps = ramp_ps / 2 + rc_ps;
  for (int iteration = 0; iteration < 50; ++iteration)
    crossing_ps = ramp_ps / 2 + rc_ps * (1 - std::exp(-crossing_ps / rc_ps));
  for (const CtRecord& record : result.records)
    EXPECT_NEAR(record.at("t_cell_ps"), crossing_ps - ramp_ps / 2, 0.01);

  // ngspice keeps a measure to 7 significant digits, so two 20 ps edges
  // closer than 2e-5 ps compare equal, which is 2e-6 fF through R_src. The
  // allowance of 1e-4 fF covers that with room and is 1% of the resolution.
  const double allowance_ff = 1e-4;
  const InputCapacitance cap = read_input_cap(result.records, settings);
  for (const EdgeCapacitance* edge : {&cap.rise, &cap.fall}) {
    EXPECT_EQ(edge->steps, 9);
    EXPECT_LE(edge->high_ff - edge->low_ff, settings.resolution_ff);
    EXPECT_LE(edge->low_ff, 2.0 + allowance_ff);
    EXPECT_GE(edge->high_ff, 2.0 - allowance_ff);
    EXPECT_NEAR(edge->capacitance_pf * 1e3, 2.0, settings.resolution_ff / 2 + allowance_ff);
    EXPECT_NEAR(edge->charge_capacitance_pf * 1e3, 2.0, 0.05 * 2.0);
  }
  EXPECT_NEAR(cap.capacitance_pf() * 1e3, 2.0, settings.resolution_ff / 2 + allowance_ff);
}
