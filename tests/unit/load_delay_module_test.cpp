// ---------------------------------------------------------------------------
// load_delay_module_test.cpp - load-delay module on a21oi_2
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "core/types.h"
#include "measure/load_delay.h"
#include "spice/session.h"
#include "test_support.h"

namespace fs = std::filesystem;
using namespace ct;
using ct::test::scratch;

namespace {

// a21oi_2 from the kit netlist, cut by sed into folder, 2 slews x 2 loads
LoadDelayCell a21oi_2(const fs::path& folder) {
  const char* root = std::getenv("PDK_ROOT");
  const std::string kit = std::string(root ? root : "/opt/pdk") + "/sky130A";
  LoadDelayCell cell;
  cell.cell = "sky130_fd_sc_hd__a21oi_2";
  cell.netlist_kind = "plain";
  cell.netlist_path = (folder / "a21oi_2.spice").string();
  const std::string cut = "sed -n '/^\\.subckt sky130_fd_sc_hd__a21oi_2 /,/^\\.ends/p' " + kit +
                          "/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice > " + cell.netlist_path;
  if (std::system(cut.c_str()) != 0) throw Error("cannot cut a21oi_2 from the kit netlist");
  cell.ports = {"A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"};
  cell.model_lib_path = kit + "/libs.tech/combined/sky130.lib.spice";
  cell.template_path = CT_SOURCE_DIR "/decks/load_delay.sp";
  cell.run_root = (folder / "run").string();
  cell.corner = {"tt_025C_1v80", "tt", 1.8, 25.0, "", ""};
  ct::test::set_kit_thresholds(cell.header);
  cell.grids[{"B1", "Y"}] = {{0.01, 0.0531329}, {0.0005, 0.0031763}};
  cell.settings = {0.2, 2.0, 4.0, 40.0, 0.02, 0.5, 1.0, 3};
  return cell;
}

ArcGroup b1_group(std::vector<SideLevels> sides) {
  ArcGroup group{"B1", "Y", TimingSense::negative_unate, {}};
  for (const SideLevels& side : sides) group.states.push_back({"B1", "Y", TimingSense::negative_unate, side});
  return group;
}

}  // namespace

TEST(LoadDelayModule, TwoStatesInParallelThenFromCache) {
  const fs::path folder = scratch("two_states");
  const LoadDelayCell cell = a21oi_2(folder);
  const std::vector<ArcGroup> groups = {b1_group({{{"A1", false}, {"A2", true}}, {{"A1", true}, {"A2", false}}})};
  Cache cache((folder / "cache").string(), "ngspice", false, folder.string());
  const auto results = measure_load_delay(cell, groups, cache, {"ngspice", 2});
  ASSERT_EQ(results.size(), 2u);
  for (const LoadDelayTables& result : results) {
    EXPECT_EQ(result.deck_hash.size(), 32u);
    EXPECT_FALSE(result.from_cache);
    ASSERT_EQ(result.tables.size(), 4u);
    for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
      const Table2D& table = result.tables.at(name);
      EXPECT_EQ(table.index_1, (std::vector<double>{0.01, 0.0531329}));
      EXPECT_EQ(table.index_2, (std::vector<double>{0.0005, 0.0031763}));
      ASSERT_EQ(table.values.size(), 4u);
      for (double value : table.values) EXPECT_GT(value, 0) << name;
      EXPECT_GT(table.at(0, 1), table.at(0, 0)) << name;  // more load, slower
    }
  }
  EXPECT_NE(results[0].deck_hash, results[1].deck_hash);
  EXPECT_TRUE(fs::exists(folder / "run/plain/tt_025C_1v80/sky130_fd_sc_hd__a21oi_2/load_delay_B1_Y_A1_0_A2_1/deck.sp"));

  const auto again = measure_load_delay(cell, groups, cache, {"ngspice", 2});
  ASSERT_EQ(again.size(), 2u);
  for (std::size_t index = 0; index < 2; ++index) {
    EXPECT_TRUE(again[index].from_cache);
    EXPECT_EQ(again[index].deck_hash, results[index].deck_hash);
    EXPECT_EQ(again[index].tables.at("cell_rise").values, results[index].tables.at("cell_rise").values);
  }
}

// A1=1 A2=1 holds Y low: B1 never moves it, so that session's measures fail.
// No window doubling, which would only run the stuck point longer.
TEST(LoadDelayModule, FailedStateFailsTheCellAfterTheOthers) {
  const fs::path folder = scratch("failed_state");
  LoadDelayCell cell = a21oi_2(folder);
  cell.settings.max_window_doublings = 0;
  const std::vector<ArcGroup> groups = {b1_group({{{"A1", true}, {"A2", true}}, {{"A1", false}, {"A2", true}}})};
  Cache cache((folder / "cache").string(), "ngspice", false, folder.string());
  try {
    measure_load_delay(cell, groups, cache, {"ngspice", 2});
    FAIL() << "a state that cannot switch Y was measured";
  } catch (const Error& error) {
    const std::string what = error.what();
    EXPECT_NE(what.find("load_delay_B1_Y_A1_1_A2_1"), std::string::npos) << what;
    EXPECT_EQ(what.find("load_delay_B1_Y_A1_0_A2_1"), std::string::npos) << what;
  }
  // Only the good session was stored
  EXPECT_EQ(ct::test::cache_entries(folder / "cache"), 1u);
}

TEST(LoadDelayModule, MissingGridFails) {
  const fs::path folder = scratch("missing_grid");
  LoadDelayCell cell = a21oi_2(folder);
  cell.grids.clear();
  Cache cache((folder / "cache").string(), "ngspice", false, folder.string());
  EXPECT_THROW(measure_load_delay(cell, {b1_group({{{"A1", false}, {"A2", true}}})}, cache, {"ngspice", 1}), Error);
}

TEST(LoadDelayModule, DuplicateStateFails) {
  const fs::path folder = scratch("duplicate_state");
  const LoadDelayCell cell = a21oi_2(folder);
  Cache cache((folder / "cache").string(), "ngspice", false, folder.string());
  const auto groups = {b1_group({{{"A1", false}, {"A2", true}}, {{"A1", false}, {"A2", true}}})};
  EXPECT_THROW(measure_load_delay(cell, groups, cache, {"ngspice", 1}), Error);
}

TEST(LoadDelayModule, MissingTemplateOrNetlistFails) {
  const fs::path folder = scratch("missing_inputs");
  LoadDelayCell cell = a21oi_2(folder);
  cell.template_path = folder.string() + "/no_such_template.sp";
  Cache cache((folder / "cache").string(), "ngspice", false, folder.string());
  const std::vector<ArcGroup> groups = {b1_group({{{"A1", false}, {"A2", true}}})};
  EXPECT_THROW(measure_load_delay(cell, groups, cache, {"ngspice", 1}), Error);
  cell = a21oi_2(folder);
  cell.netlist_path = folder.string() + "/no_such_netlist.spice";
  EXPECT_THROW(measure_load_delay(cell, groups, cache, {"ngspice", 1}), Error);
}

// The generated deck against tests/cases/spice/a21oi_2_b1_fall_hand.sp, a
// single transient written by hand: B1 fall -> Y rise must agree to 0.1%
TEST(LoadDelayModule, AgreesWithTheHandDeck) {
  const fs::path folder = scratch("hand_deck");
  LoadDelayCell cell = a21oi_2(folder);
  cell.grids[{"B1", "Y"}] = {{0.0531329}, {0.0031763}};
  Cache cache((folder / "cache").string(), "ngspice", true, folder.string());
  const auto results = measure_load_delay(cell, {b1_group({{{"A1", false}, {"A2", true}}})}, cache, {"ngspice", 1});
  ASSERT_EQ(results.size(), 1u);

  Session hand;
  hand.name = "a21oi_2_b1_fall_hand";
  hand.run_folder = (folder / "hand").string();
  std::ifstream in(CT_SOURCE_DIR "/tests/cases/spice/a21oi_2_b1_fall_hand.sp");
  ASSERT_TRUE(in.good());
  std::ostringstream text;
  text << in.rdbuf();
  hand.deck_text = text.str();
  hand.expected_keys = {"cell_rise_ns", "rise_transition_ns"};
  hand.expected_lines = 1;
  const SessionResult by_hand = run_session(hand, "ngspice");
  ASSERT_TRUE(by_hand.ok) << by_hand.failure;

  const double cell_rise_ns = results[0].tables.at("cell_rise").at(0, 0);
  const double rise_transition_ns = results[0].tables.at("rise_transition").at(0, 0);
  EXPECT_NEAR(cell_rise_ns, by_hand.records[0].at("cell_rise_ns"), 1e-3 * cell_rise_ns);
  EXPECT_NEAR(rise_transition_ns, by_hand.records[0].at("rise_transition_ns"), 1e-3 * rise_transition_ns);
}

// A half period of 2.2 ns at 0.128 pF with no doubling allowed: Y rises
// through 80% of vdd (all the measures succeed) but not to within 1% of
// VPWR, so the settle check must fail the point
TEST(LoadDelayModule, UnsettledPointFails) {
  const fs::path folder = scratch("unsettled");
  LoadDelayCell cell = a21oi_2(folder);
  cell.grids[{"B1", "Y"}] = {{0.01}, {0.1281838}};
  cell.settings.half_period_base_ns = 2.2;
  cell.settings.half_period_per_slew = 1.0;
  cell.settings.half_period_ns_per_pf = 0.1;
  cell.settings.max_window_doublings = 0;
  Cache cache((folder / "cache").string(), "ngspice", false, folder.string());
  try {
    measure_load_delay(cell, {b1_group({{{"A1", false}, {"A2", true}}})}, cache, {"ngspice", 1});
    FAIL() << "an unsettled point was measured";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("not settled"), std::string::npos) << error.what();
  }
}

// A deck whose CT lines parse but answer another slew than the block asked
// for: the session fails, leaves no cache entry, and a rerun simulates again
TEST(LoadDelayModule, OffGridSessionIsNotCached) {
  const fs::path folder = scratch("off_grid");
  LoadDelayCell cell = a21oi_2(folder);
  std::string text = ct::test::read_text(CT_SOURCE_DIR "/decks/load_delay.sp");
  const std::string echo = "echo CT slew_ns=$slew_ns ";
  const std::size_t at = text.find(echo);
  ASSERT_NE(at, std::string::npos);
  text.replace(at, echo.size(), "echo CT slew_ns=0.0777 ");
  cell.template_path = ct::test::write_text(folder, "off_grid.sp", text);
  const ArcState state{"B1", "Y", TimingSense::negative_unate, {{"A1", false}, {"A2", true}}};
  const std::vector<LoadDelayBlock> blocks = {{state, {0.01}, {0.0005}, ""}};
  Cache cache((folder / "cache").string(), "ngspice", false, folder.string());

  for (int run = 0; run < 2; ++run) {
    try {
      measure_load_delay_blocks(cell, blocks, cache, {"ngspice", 1});
      FAIL() << "an off-grid session was accepted, run " << run;
    } catch (const Error& error) {
      const std::string what = error.what();
      EXPECT_NE(what.find("is not on the grid"), std::string::npos) << what;
      EXPECT_EQ(what.find("from cache"), std::string::npos) << what;
    }
    EXPECT_EQ(ct::test::cache_entries(folder / "cache"), 0u) << "run " << run;
  }
}
