// ---------------------------------------------------------------------------
// session_runner_test.cpp - ngspice sessions and the parallel runner
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>

#include "core/types.h"
#include "deck/load_delay_deck.h"
#include "spice/runner.h"
#include "spice/session.h"
#include "test_support.h"

namespace fs = std::filesystem;
using namespace ct;
using ct::test::scratch;

namespace {

std::string read_case(const std::string& name) {
  return ct::test::read_text(CT_SOURCE_DIR "/tests/cases/spice/" + name);
}

Session case_session(const std::string& deck_name, std::size_t lines) {
  Session session;
  session.name = deck_name;
  session.run_folder = scratch(deck_name).string();
  session.deck_text = read_case(deck_name);
  session.expected_keys = {"load_pf", "delay_ns"};
  session.expected_lines = lines;
  return session;
}

}  // namespace

TEST(SessionRun, GoodDeckParses) {
  const Session session = case_session("session_good.sp", 2);
  const SessionResult result = run_session(session, "ngspice");
  ASSERT_TRUE(result.ok) << result.failure;
  ASSERT_EQ(result.records.size(), 2u);
  // RC of 1k and 10 fF: about 0.01 ns from the ramp's midpoint
  EXPECT_NEAR(result.records[0].at("delay_ns"), 0.01, 0.002);
  EXPECT_GT(result.records[1].at("delay_ns"), result.records[0].at("delay_ns"));
  EXPECT_TRUE(fs::exists(fs::path(session.run_folder) / "deck.sp"));
  EXPECT_TRUE(fs::exists(fs::path(session.run_folder) / ".spiceinit"));
  EXPECT_TRUE(fs::exists(result.log_path));
}

TEST(SessionRun, DeckErrorFails) {
  const SessionResult result = run_session(case_session("session_deck_error.sp", 1), "ngspice");
  EXPECT_FALSE(result.ok);
  EXPECT_NE(result.failure.find("ngspice.log"), std::string::npos) << result.failure;
}

TEST(SessionRun, FailedMeasureFails) {
  const SessionResult result = run_session(case_session("session_failed_measure.sp", 1), "ngspice");
  EXPECT_FALSE(result.ok);
  EXPECT_FALSE(result.failure.empty());
}

TEST(SessionRun, NotSettledFails) {
  const SessionResult result = run_session(case_session("session_not_settled.sp", 1), "ngspice");
  EXPECT_FALSE(result.ok);
  EXPECT_NE(result.failure.find("not settled"), std::string::npos) << result.failure;
}

TEST(SessionRun, MissingCtLineFails) {
  const SessionResult result = run_session(case_session("session_good.sp", 3), "ngspice");
  EXPECT_FALSE(result.ok);
}

TEST(SessionRun, MissingSimulatorFails) {
  const SessionResult result = run_session(case_session("session_good.sp", 2), "no_such_simulator_nokit");
  EXPECT_FALSE(result.ok);
}

TEST(SessionRun, ErrorLineMarkers) {
  EXPECT_EQ(output_error_line("Note: fine\nError: measure  tr  trig(TRIG) : out of interval\n"),
            "Error: measure  tr  trig(TRIG) : out of interval");
  EXPECT_FALSE(output_error_line(" meas tran x find v(y) at=1n failed!\n").empty());
  EXPECT_FALSE(output_error_line("doAnalyses: TRAN:  Timestep too small; time = 1e-10\n").empty());
  EXPECT_FALSE(output_error_line("bogus: no such command available in ngspice\n").empty());
  EXPECT_EQ(output_error_line("Note: Simulation executed from .control section\nCT a=1\n"), "");
  EXPECT_EQ(output_error_line("Circuit: * a title that says Error\n"), "");
}

TEST(SessionRunner, OneFailureDoesNotStopTheOthers) {
  const std::vector<Session> sessions = {case_session("session_good.sp", 2), case_session("session_deck_error.sp", 1),
                                         case_session("session_failed_measure.sp", 1)};
  Session second_good = case_session("session_good.sp", 2);
  second_good.run_folder = scratch("second_good").string();
  std::vector<Session> all = sessions;
  all.push_back(second_good);
  const std::vector<SessionResult> results = run_sessions(all, {"ngspice", 2}, nullptr);
  ASSERT_EQ(results.size(), 4u);
  EXPECT_TRUE(results[0].ok) << results[0].failure;
  EXPECT_FALSE(results[1].ok);
  EXPECT_FALSE(results[2].ok);
  EXPECT_TRUE(results[3].ok) << results[3].failure;
}

TEST(SessionRunner, CacheHitSkipsTheSimulator) {
  const fs::path store = scratch("cache_store");
  Cache cache(store.string(), "ngspice", false, store.string());
  Session session = case_session("session_good.sp", 2);
  const auto first = run_sessions({session}, {"ngspice", 1}, &cache);
  ASSERT_TRUE(first[0].ok) << first[0].failure;
  EXPECT_FALSE(first[0].from_cache);
  EXPECT_TRUE(fs::exists(store / (first[0].key + ".out")));
  const auto second = run_sessions({session}, {"ngspice", 1}, &cache);
  ASSERT_TRUE(second[0].ok) << second[0].failure;
  EXPECT_TRUE(second[0].from_cache);
  EXPECT_EQ(second[0].key, first[0].key);
  EXPECT_EQ(second[0].records, first[0].records);
  // A failed session stores nothing
  Session bad = case_session("session_failed_measure.sp", 1);
  const auto failed = run_sessions({bad}, {"ngspice", 1}, &cache);
  ASSERT_FALSE(failed[0].ok);
  EXPECT_FALSE(failed[0].key.empty());
  EXPECT_FALSE(fs::exists(store / (failed[0].key + ".out")));
}

// Records that parse but fail the session's own check: not stored, and the
// next run simulates again; a check that passes stores as before
TEST(SessionRunner, RejectedRecordsAreNotCached) {
  const fs::path store = scratch("cache_rejected");
  Cache cache(store.string(), "ngspice", false, store.string());
  Session session = case_session("session_good.sp", 2);
  int checked = 0;
  session.check_records = [&checked](const std::vector<CtRecord>& records) {
    ++checked;
    if (records.size() == 2) throw Error("made-up check refuses the records");
  };
  for (int run = 0; run < 2; ++run) {
    const auto result = run_sessions({session}, {"ngspice", 1}, &cache);
    ASSERT_FALSE(result[0].ok);
    EXPECT_FALSE(result[0].from_cache);
    EXPECT_NE(result[0].failure.find("made-up check refuses"), std::string::npos) << result[0].failure;
    EXPECT_FALSE(fs::exists(store / (result[0].key + ".out")));
  }
  EXPECT_EQ(checked, 2);

  session.check_records = [](const std::vector<CtRecord>&) {};
  const auto accepted = run_sessions({session}, {"ngspice", 1}, &cache);
  ASSERT_TRUE(accepted[0].ok) << accepted[0].failure;
  EXPECT_TRUE(fs::exists(store / (accepted[0].key + ".out")));
}

// One real load-delay session: a21oi_2 from the kit netlist, 2 slews x 2 loads
TEST(SessionRun, RealA21oi2Session) {
  const char* root = std::getenv("PDK_ROOT");
  const std::string kit = std::string(root ? root : "/opt/pdk") + "/sky130A";
  const fs::path folder = scratch("a21oi_2_real");
  fs::create_directories(folder);
  const std::string netlist = (folder / "a21oi_2.spice").string();
  const std::string cut = "sed -n '/^\\.subckt sky130_fd_sc_hd__a21oi_2 /,/^\\.ends/p' " + kit +
                          "/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice > " + netlist;
  ASSERT_EQ(std::system(cut.c_str()), 0);
  ASSERT_GT(fs::file_size(netlist), 100u);

  LoadDelayDeckInputs inputs;
  inputs.template_text = read_deck_template(CT_SOURCE_DIR "/decks/load_delay.sp");
  inputs.state = {"B1", "Y", TimingSense::negative_unate, {{"A1", false}, {"A2", true}}};
  inputs.cell = "sky130_fd_sc_hd__a21oi_2";
  inputs.ports = {"A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"};
  inputs.netlist_path = netlist;
  inputs.model_lib_path = kit + "/libs.tech/combined/sky130.lib.spice";
  inputs.corner = {"tt_025C_1v80", "tt", 1.8, 25.0, "", ""};
  ct::test::set_kit_thresholds(inputs.header);
  inputs.slews_ns = {0.01, 0.0531329};
  inputs.loads_pf = {0.0005, 0.0031763};
  inputs.settings = {0.2, 2.0, 4.0, 40.0, 0.02, 0.5, 1.0, 3};

  Session session;
  session.name = "a21oi_2_real";
  session.run_folder = (folder / "run").string();
  session.deck_text = write_load_delay_deck(inputs);
  session.expected_keys = load_delay_ct_keys(inputs.state);
  session.expected_lines = 4;
  const SessionResult result = run_session(session, "ngspice");
  ASSERT_TRUE(result.ok) << result.failure;
  for (const CtRecord& record : result.records) {
    // Full-swing ramp of a 20%-80% slew: slew / 0.6
    EXPECT_NEAR(record.at("rise_ramp_ns"), record.at("slew_ns") / 0.6, 1e-5 * record.at("slew_ns"));
    EXPECT_GT(record.at("cell_fall_ns"), 0);
    EXPECT_GT(record.at("cell_rise_ns"), record.at("cell_fall_ns"));  // the pull-up is the weaker side
    EXPECT_GT(record.at("rise_transition_ns"), 0);
  }
  // More load, more delay
  EXPECT_GT(result.records[1].at("cell_rise_ns"), result.records[0].at("cell_rise_ns"));
}
