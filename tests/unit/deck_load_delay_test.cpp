// ---------------------------------------------------------------------------
// deck_load_delay_test.cpp - load-delay deck writer cases
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "core/types.h"
#include "deck/load_delay_deck.h"
#include "measure/load_delay.h"
#include "test_support.h"

namespace fs = std::filesystem;
using namespace ct;
using ct::test::failure_of;

namespace {

LoadDelayDeckInputs a21oi_2_b1() {
  LoadDelayDeckInputs inputs;
  inputs.template_text = read_deck_template(CT_SOURCE_DIR "/decks/load_delay.sp");
  inputs.state.related_pin = "B1";
  inputs.state.output_pin = "Y";
  inputs.state.sense = TimingSense::negative_unate;
  inputs.state.side = {{"A1", false}, {"A2", true}};
  inputs.cell = "sky130_fd_sc_hd__a21oi_2";
  inputs.ports = ct::test::kit_ports(inputs.cell);
  inputs.netlist_path = "/tmp/a21oi_2.spice";
  inputs.model_lib_path = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice";
  inputs.corner = {"tt_025C_1v80", "tt", 1.8, 25.0, "", ""};
  ct::test::set_kit_thresholds(inputs.header);
  inputs.slews_ns = {0.01, 0.0531329};
  inputs.loads_pf = {0.0005, 0.0031763};
  inputs.settings = {0.2, 2.0, 4.0, 40.0, 0.02, 0.5, 1.0, 3};
  return inputs;
}

// The made-up inverter at one point: slew
// 0.5 ns (a 0.833 ns ramp), 0.01 pF. The rule's half period is
// 1.0 + 2 * 0.833 + 40 * 0.01 = 3.067 ns, and the output has about 2.65 ns
// of it after the input's 50% crossing.
std::vector<LoadDelayPoints> measure_rc_inverter(const LoadDelayCell& cell, const fs::path& folder) {
  const ArcState state{"A", "Y", TimingSense::negative_unate, {}};
  Cache cache((folder / "cache").string(), "ngspice", false, folder.string());
  return measure_load_delay_blocks(cell, {{state, {0.5}, {0.01}, ""}}, cache, {"ngspice", 1});
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

TEST(DeckLoadDelay, A21oi2SidePinsAndSupplies) {
  const std::string deck = write_load_delay_deck(a21oi_2_b1());
  EXPECT_TRUE(has(deck, "\nVA1 A1 0 0\n"));
  EXPECT_TRUE(has(deck, "\nVA2 A2 0 1.8\n"));
  EXPECT_TRUE(has(deck, "\nVB1 B1 0 pwl(0 0 1n 0)\n"));
  EXPECT_TRUE(has(deck, "\nVVPWR VPWR 0 1.8\n"));
  EXPECT_TRUE(has(deck, "\nVVPB VPB 0 1.8\n"));
  EXPECT_TRUE(has(deck, "\nVVGND VGND 0 0\n"));
  EXPECT_TRUE(has(deck, "\nVVNB VNB 0 0\n"));
  EXPECT_TRUE(has(deck, "\nX1 A1 A2 B1 VGND VNB VPB VPWR Y sky130_fd_sc_hd__a21oi_2\n"));
  EXPECT_TRUE(has(deck, "\nCLOAD Y 0 1f\n"));
  EXPECT_TRUE(has(deck, "\n.lib \"/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"));
  EXPECT_TRUE(has(deck, "\n.include \"/tmp/a21oi_2.spice\"\n"));
  EXPECT_TRUE(has(deck, "\n.temp 25\n"));
  EXPECT_TRUE(has(deck, "foreach slew_ns 0.01 0.0531329\n"));
  EXPECT_TRUE(has(deck, "foreach load_pf 0.0005 0.0031763\n"));
  EXPECT_TRUE(has(deck, "alter @VB1[pwl] = ramp\n"));
  EXPECT_TRUE(has(deck, "destroy all\n"));
  EXPECT_FALSE(has(deck, "{{"));
}

TEST(DeckLoadDelay, RampFullSwingFromThresholdsAndDerate) {
  LoadDelayDeckInputs inputs = a21oi_2_b1();
  EXPECT_TRUE(has(write_load_delay_deck(inputs),
                  "let rise_ramp_per_slew = slew_derate * 100 / (80 - 20)\n"));
  // 10%-90% rise, 30%-70% fall, derate 0.5
  inputs.header.slew_lower_threshold_pct_rise = 10;
  inputs.header.slew_upper_threshold_pct_rise = 90;
  inputs.header.slew_lower_threshold_pct_fall = 30;
  inputs.header.slew_upper_threshold_pct_fall = 70;
  inputs.header.slew_derate_from_library = 0.5;
  const std::string deck = write_load_delay_deck(inputs);
  EXPECT_TRUE(has(deck, "let slew_derate = 0.5\n"));
  EXPECT_TRUE(has(deck, "let rise_ramp_per_slew = slew_derate * 100 / (90 - 10)\n"));
  EXPECT_TRUE(has(deck, "let fall_ramp_per_slew = slew_derate * 100 / (70 - 30)\n"));
  EXPECT_TRUE(has(deck, "let rise_ramp_ns = $slew_ns * rise_ramp_per_slew\n"));
  EXPECT_TRUE(has(deck, "let ramp[4] = rise_start_s + rise_ramp_ns * 1e-9\n"));
  EXPECT_TRUE(has(deck, "let ramp[8] = fall_start_s + fall_ramp_ns * 1e-9\n"));
  EXPECT_TRUE(has(deck, "let slew_lower_fall_v = vdd * 30 / 100\n"));
}

TEST(DeckLoadDelay, NegativeSenseMeasuresCellFallOnInputRise) {
  const std::string deck = write_load_delay_deck(a21oi_2_b1());
  EXPECT_TRUE(has(deck, "meas tran on_rise_delay TRIG v(B1) VAL=$&input_rise_v RISE=1 "
                        "TARG v(Y) VAL=$&output_fall_v fall=1\n"));
  EXPECT_TRUE(has(deck, "meas tran on_rise_transition TRIG v(Y) VAL=$&slew_upper_fall_v fall=1 "
                        "TARG v(Y) VAL=$&slew_lower_fall_v fall=1\n"));
  EXPECT_TRUE(has(deck, "let cell_fall_ns = on_rise_delay * 1e9\n"));
  EXPECT_TRUE(has(deck, "let fall_transition_ns = on_rise_transition * 1e9 / slew_derate\n"));
  EXPECT_TRUE(has(deck, "let cell_rise_ns = on_fall_delay * 1e9\n"));
  EXPECT_TRUE(has(deck, "let on_rise_settle_pct = 100 * abs(on_rise_settle_v - 0) / vdd\n"));
  EXPECT_TRUE(has(deck, "let on_fall_settle_pct = 100 * abs(on_fall_settle_v - vdd) / vdd\n"));
  EXPECT_EQ(load_delay_table_names(a21oi_2_b1().state),
            (std::vector<std::string>{"cell_fall", "fall_transition", "cell_rise", "rise_transition"}));
}

TEST(DeckLoadDelay, PositiveSenseMeasuresCellRiseOnInputRise) {
  LoadDelayDeckInputs inputs = a21oi_2_b1();
  inputs.state.sense = TimingSense::positive_unate;
  const std::string deck = write_load_delay_deck(inputs);
  EXPECT_TRUE(has(deck, "TARG v(Y) VAL=$&output_rise_v rise=1\n"));
  EXPECT_TRUE(has(deck, "let cell_rise_ns = on_rise_delay * 1e9\n"));
  EXPECT_TRUE(has(deck, "meas tran on_rise_transition TRIG v(Y) VAL=$&slew_lower_rise_v rise=1 "
                        "TARG v(Y) VAL=$&slew_upper_rise_v rise=1\n"));
}

TEST(DeckLoadDelay, NonUnateStateFails) {
  LoadDelayDeckInputs inputs = a21oi_2_b1();
  inputs.state.sense = TimingSense::non_unate;
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
}

TEST(DeckLoadDelay, UnknownPortFails) {
  LoadDelayDeckInputs inputs = a21oi_2_b1();
  inputs.ports.push_back("KAPWR");
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
}

TEST(DeckLoadDelay, UnheldInputFails) {
  LoadDelayDeckInputs inputs = a21oi_2_b1();
  inputs.state.side = {{"A1", false}};
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
}

TEST(DeckLoadDelay, PinNotAPortFails) {
  LoadDelayDeckInputs inputs = a21oi_2_b1();
  inputs.state.related_pin = "B2";
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
  inputs = a21oi_2_b1();
  inputs.state.side.push_back({"C1", true});
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
  inputs = a21oi_2_b1();
  inputs.state.side.push_back({"B1", true});
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
}

// fa_1: the output not measured is left open, with no source or load
LoadDelayDeckInputs fa_1_a_sum() {
  LoadDelayDeckInputs inputs = a21oi_2_b1();
  inputs.state = {"A", "SUM", TimingSense::negative_unate, {{"B", false}, {"CIN", true}}};
  inputs.cell = "sky130_fd_sc_hd__fa_1";
  inputs.ports = ct::test::kit_ports(inputs.cell);
  inputs.open_outputs = {"COUT"};
  return inputs;
}

TEST(DeckLoadDelay, FullAdderOtherOutputLeftOpen) {
  const std::string deck = write_load_delay_deck(fa_1_a_sum());
  EXPECT_TRUE(has(deck, "\n* Cell and ideal load; the cell's other outputs are left open: COUT\n"));
  EXPECT_TRUE(has(deck, "\nX1 A B CIN VGND VNB VPB VPWR COUT SUM sky130_fd_sc_hd__fa_1\n"));
  EXPECT_TRUE(has(deck, "\nVB B 0 0\n"));
  EXPECT_TRUE(has(deck, "\nVCIN CIN 0 1.8\n"));
  EXPECT_TRUE(has(deck, "\nCLOAD SUM 0 1f\n"));
  EXPECT_FALSE(has(deck, "VCOUT"));
  EXPECT_FALSE(has(deck, "CLOAD COUT"));
  // A single-output cell says so
  EXPECT_TRUE(has(write_load_delay_deck(a21oi_2_b1()), "the cell's other outputs are left open: (none)\n"));
}

TEST(DeckLoadDelay, OpenOutputFaultsFail) {
  LoadDelayDeckInputs inputs = fa_1_a_sum();
  inputs.open_outputs.clear();  // COUT is then a port with no role
  EXPECT_NE(failure_of([&] { write_load_delay_deck(inputs); }).find("port COUT"), std::string::npos);
  inputs.open_outputs = {"SUM"};  // the measured output
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
  inputs.open_outputs = {"COUT", "B"};  // a side input
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
  inputs.open_outputs = {"COUT", "COUT"};
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
  inputs.open_outputs = {"COUT", "CARRY"};  // no port
  EXPECT_NE(failure_of([&] { write_load_delay_deck(inputs); }).find("open output CARRY is not a port"),
            std::string::npos);
}

TEST(DeckLoadDelay, ThresholdsJustPastLimitsFail) {
  for (double pct : {0.0, 100.0, -1e-9, 100.000001}) {
    LoadDelayDeckInputs inputs = a21oi_2_b1();
    inputs.header.input_threshold_pct_rise = pct;
    EXPECT_THROW(write_load_delay_deck(inputs), Error) << pct;
  }
  LoadDelayDeckInputs inputs = a21oi_2_b1();
  inputs.header.slew_lower_threshold_pct_fall = 80;  // equal to upper
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
  inputs = a21oi_2_b1();
  inputs.header.slew_derate_from_library = 0;
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
  inputs.header.slew_derate_from_library = 1.000001;
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
}

TEST(DeckLoadDelay, BadGridOrSettingsFail) {
  LoadDelayDeckInputs inputs = a21oi_2_b1();
  inputs.slews_ns.clear();
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
  inputs = a21oi_2_b1();
  inputs.loads_pf.push_back(0.0);
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
  inputs = a21oi_2_b1();
  inputs.settings.max_step_ps = 0;  // unset setting
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
  inputs = a21oi_2_b1();
  inputs.corner.vdd_v = 0;
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
}

TEST(DeckLoadDelay, BadTemplateFails) {
  LoadDelayDeckInputs inputs = a21oi_2_b1();
  inputs.template_text += "* {{NO_SUCH_NAME}}\n";
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
  inputs = a21oi_2_b1();
  inputs.template_text = inputs.template_text.substr(0, inputs.template_text.find(".control"));
  EXPECT_THROW(write_load_delay_deck(inputs), Error);  // truncated: no .control
  inputs = a21oi_2_b1();
  inputs.template_text += "* {{CELL\n";
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
  EXPECT_THROW(read_deck_template(CT_SOURCE_DIR "/decks/no_such_deck.sp"), Error);
}

// Window doublings

// Time constant 0.8 ns: 2.65 ns is 3.3 time constants (3.6% of vdd left), so
// the rule's window misses the 1% settle band; one doubling gives 7.1 (0.1%)
TEST(DeckLoadDelay, SettlesAfterOneDoubling) {
  const fs::path folder = ct::test::scratch("settles_after_one_doubling");
  const auto points = measure_rc_inverter(ct::test::rc_inverter("ct_rc_inv_0p8ns", folder, 3), folder);
  ASSERT_EQ(points.size(), 1u);
  const PointWindow& window = points[0].windows.at({0.5, 0.01});
  EXPECT_EQ(window.doublings, 1);
  // ngspice echoes six significant digits
  EXPECT_NEAR(window.half_period_ns, 2 * (1.0 + 2.0 * 0.5 / 0.6 + 40.0 * 0.01), 1e-5);
  // RC of 0.8 ns: the 50% delay is 0.8 * ln 2 after the input's midpoint
  EXPECT_NEAR(points[0].values_ns.at({0.5, 0.01}).at("cell_fall"), 0.8 * std::log(2.0), 0.05);

  // The same point with no doubling allowed fails
  const fs::path strict = ct::test::scratch("settles_after_one_doubling_strict");
  try {
    measure_rc_inverter(ct::test::rc_inverter("ct_rc_inv_0p8ns", strict, 0), strict);
    FAIL() << "a point that needs one doubling passed with none allowed";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("not settled"), std::string::npos) << error.what();
  }
}

// Time constant 10 ns: after three doublings the window is 24.5 ns, still
// short of the 46 ns the 1% band needs
TEST(DeckLoadDelay, NeverSettlesFails) {
  const fs::path folder = ct::test::scratch("never_settles");
  try {
    measure_rc_inverter(ct::test::rc_inverter("ct_rc_inv_10ns", folder, 3), folder);
    FAIL() << "a point that never settles was measured";
  } catch (const Error& error) {
    const std::string what = error.what();
    EXPECT_NE(what.find("not settled"), std::string::npos) << what;
    EXPECT_NE(what.find("after 3 doublings"), std::string::npos) << what;
  }
  EXPECT_EQ(ct::test::cache_entries(folder / "cache"), 0u);
}

TEST(DeckLoadDelay, WindowDoublingsOutOfRangeFail) {
  LoadDelayDeckInputs inputs = a21oi_2_b1();
  inputs.settings.max_window_doublings = kMaxWindowDoublings;
  EXPECT_NE(write_load_delay_deck(inputs).find("let max_window_doublings = 6\n"), std::string::npos);
  inputs.settings.max_window_doublings = kMaxWindowDoublings + 1;
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
  inputs.settings.max_window_doublings = -1;
  EXPECT_THROW(write_load_delay_deck(inputs), Error);
}

TEST(DeckLoadDelay, CtKeysRecordTheWindow) {
  const ArcState state{"B1", "Y", TimingSense::negative_unate, {}};
  const std::vector<std::string> keys = load_delay_ct_keys(state);
  EXPECT_NE(std::find(keys.begin(), keys.end(), "half_period_ns"), keys.end());
  EXPECT_NE(std::find(keys.begin(), keys.end(), "window_doublings"), keys.end());
}
