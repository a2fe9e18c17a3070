// ---------------------------------------------------------------------------
// input_cap_check_test.cpp - judge of celltiming measure input_cap
// ---------------------------------------------------------------------------
#include <cmath>
#include <filesystem>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "db/database.h"
#include "deck/load_delay_deck.h"
#include "flow/characterise.h"
#include "flow/measure_command.h"
#include "measure/bisection.h"
#include "measure/input_cap.h"
#include "measure/input_cap_check.h"
#include "netlist/subckt_reader.h"
#include "spec/defaults.h"
#include "spice/runner.h"
#include "test_support.h"

using ct::test::expect_error;
using ct::test::failure_of;

namespace fs = std::filesystem;

namespace {

// Written capacitance of the made-up pin A1
constexpr double written_rise_pf = 0.0040;
constexpr double written_fall_pf = 0.0030;
constexpr double tolerance_pct = 2.0;

// 50% time of an ideal capacitor behind 10 kohm, in ps per fF (R ln 2)
const double ps_per_ff = 10.0 * std::log(2.0);

// Judges a cell that loads the pin like an ideal capacitor of cell_ff, on
// the window about written_pf; returns the error message, "" on a pass
std::string judge_cell_like(double cell_ff, double written_pf = written_rise_pf, bool rising = true) {
  return failure_of([&] {
    const ct::CapacitorWindow window = ct::capacitor_window("A1", rising, written_pf, tolerance_pct);
    const ct::EdgeTimes times{ps_per_ff * cell_ff, ps_per_ff * window.low_ff, ps_per_ff * window.high_ff};
    std::ostringstream out;
    ct::judge_input_cap_edge("A1", rising, window, times, tolerance_pct, out);
  });
}

// Judges the cell time cell_ps against capacitor times low_ps and high_ps
std::string judge_times(double cell_ps, double low_ps, double high_ps) {
  return failure_of([&] {
    std::ostringstream out;
    ct::judge_input_cap_edge("A1", true, {3.92, 4.08}, {cell_ps, low_ps, high_ps}, tolerance_pct, out);
  });
}

ct::CtRecord step(bool rising, int number, double cell_ps, double cap_ps) {
  return {{"edge_rise", rising ? 1 : 0}, {"step", number},    {"cap_ff", 4},    {"t_cell_ps", cell_ps},
          {"t_cap_ps", cap_ps},          {"charge_ff", 4},    {"low_ff", 3.92}, {"high_ff", 4.08}};
}

// A database of `cell` with input A1 and output Y
std::string write_pin_database(const std::string& path, const std::string& cell = "ct_inv",
                               double rise_pf = written_rise_pf, double fall_pf = written_fall_pf) {
  ct::CellRecord record;
  record.cell = cell;
  record.kind = "rc";
  record.corner = {"tt_025C_1v80", "tt", 1.8, 25.0, "tt_025C_1v80", "tt_025C_1v80"};
  record.netlist = "build/netlists/" + cell + ".rc.spice";
  record.provenance = "test";
  ct::PinModel input;
  input.name = "A1";
  input.direction = "input";
  input.rise_capacitance_pf = rise_pf;
  input.fall_capacitance_pf = fall_pf;
  input.capacitance_pf = (rise_pf + fall_pf) / 2;
  ct::PinModel output;
  output.name = "Y";
  output.direction = "output";
  output.function = "!A1";
  record.model.name = record.cell;
  record.model.pins = {input, output};
  ct::write_database(record, path);
  return path;
}

// Runs celltiming measure input_cap with `words` after the subcommand
void run_measure(const std::vector<std::string>& words) {
  std::vector<std::string> line = {"celltiming", "measure", "input_cap"};
  line.insert(line.end(), words.begin(), words.end());
  ct::test::run_command_line(ct::add_measure_subcommand, line);
}

class InputCapDatabase : public ct::test::FolderTest {};
class InputCapCommand : public ct::test::FolderTest {};

}  // namespace

// Capacitor window
TEST(InputCapWindow, WrittenValueLessAndMoreTheTolerance) {
  const ct::CapacitorWindow window = ct::capacitor_window("A1", true, written_rise_pf, tolerance_pct);
  EXPECT_NEAR(window.low_ff, 3.92, 1e-12);
  EXPECT_NEAR(window.high_ff, 4.08, 1e-12);
}

TEST(InputCapWindow, NoWrittenCapacitanceFails) {
  expect_error([] { ct::capacitor_window("A1", true, 0, tolerance_pct); },
               "pin A1 has no rise_capacitance in the database");
  expect_error([] { ct::capacitor_window("A1", false, -0.001, tolerance_pct); },
               "pin A1 has no fall_capacitance in the database");
  EXPECT_THROW(ct::capacitor_window("A1", true, std::nan(""), tolerance_pct), ct::Error);
}

TEST(InputCapWindow, ToleranceJustInsideEachLimitPasses) {
  EXPECT_NO_THROW(ct::check_tolerance_pct(0.001));
  EXPECT_NO_THROW(ct::check_tolerance_pct(49.999));
}

TEST(InputCapWindow, ToleranceAtOrPastEachLimitFails) {
  for (const double tolerance : {0.0, -1.0, 50.0, 50.001, std::nan("")}) {
    SCOPED_TRACE(tolerance);
    expect_error([&] { ct::check_tolerance_pct(tolerance); }, "lies outside (0, 50)");
    EXPECT_THROW(ct::capacitor_window("A1", true, written_rise_pf, tolerance), ct::Error);
  }
}

// Judge of one edge
TEST(InputCapJudge, CellJustInsideEachEndOfTheWindowPasses) {
  EXPECT_EQ(judge_cell_like(4.0), "");
  EXPECT_EQ(judge_cell_like(3.92 * (1 + 1e-6)), "");
  EXPECT_EQ(judge_cell_like(4.08 * (1 - 1e-6)), "");
  EXPECT_EQ(judge_cell_like(2.94 * (1 + 1e-6), written_fall_pf, false), "");
  EXPECT_EQ(judge_cell_like(3.06 * (1 - 1e-6), written_fall_pf, false), "");
}

TEST(InputCapJudge, CellJustPastEachEndOfTheWindowFails) {
  EXPECT_NE(judge_cell_like(3.92 * (1 - 1e-6)).find("written rise_capacitance does not reproduce the pin's edge "
                                                     "within 2%"),
            std::string::npos);
  EXPECT_NE(judge_cell_like(4.08 * (1 + 1e-6)).find("does not reproduce the pin's edge"), std::string::npos);
  EXPECT_NE(judge_cell_like(2.94 * (1 - 1e-6), written_fall_pf, false).find("written fall_capacitance"),
            std::string::npos);
  EXPECT_NE(judge_cell_like(3.06 * (1 + 1e-6), written_fall_pf, false).find("written fall_capacitance"),
            std::string::npos);
}

TEST(InputCapJudge, CellTimeAtEitherEndPasses) {
  EXPECT_EQ(judge_times(40.0, 40.0, 41.0), "");
  EXPECT_EQ(judge_times(41.0, 40.0, 41.0), "");
}

TEST(InputCapJudge, CellTimeBelowTheLowEndOrAboveTheHighEndFails) {
  EXPECT_NE(judge_times(20.0, 40.0, 41.0).find("the cell's 50% time 20.000 ps"), std::string::npos);
  EXPECT_NE(judge_times(80.0, 40.0, 41.0).find("the cell's 50% time 80.000 ps"), std::string::npos);
  // Planted fault 2: the capacitor on the output leaves the capacitor branch
  // bare, so both capacitor times are alike and short
  EXPECT_NE(judge_times(40.5, 0.2, 0.2).find("does not reproduce the pin's edge"), std::string::npos);
}

TEST(InputCapJudge, WindowWithItsEndsSwappedHoldsNoTime) {
  for (const double cell_ps : {40.0, 40.5, 41.0}) {
    SCOPED_TRACE(cell_ps);
    EXPECT_NE(judge_times(cell_ps, 41.0, 40.0), "");
  }
}

TEST(InputCapJudge, TimeThatIsNoNumberFails) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_NE(judge_times(nan, 40.0, 41.0), "");
  EXPECT_NE(judge_times(40.5, nan, 41.0), "");
  EXPECT_NE(judge_times(40.5, 40.0, nan), "");
}

TEST(InputCapJudge, FiguresArePrintedBeforeTheVerdict) {
  std::ostringstream out;
  EXPECT_THROW(ct::judge_input_cap_edge("B1", false, {2.94, 3.06}, {80.0, 20.375, 21.25}, tolerance_pct, out),
               ct::Error);
  EXPECT_EQ(out.str(),
            "celltiming measure: pin B1 fall: the cell's 50% time 80.000 ps, an ideal 2.9400 fF gives 20.375 ps "
            "and 3.0600 fF gives 21.250 ps\n");
}

// Steps of the window's ends
TEST(InputCapSteps, EndsTakenByStepNumberInEitherOrder) {
  const std::vector<ct::CtRecord> in_order = {step(true, 0, 40.5, 40.0), step(true, 1, 40.5, 41.0),
                                              step(false, 0, 30.5, 30.0), step(false, 1, 30.5, 31.0)};
  const std::vector<ct::CtRecord> reversed(in_order.rbegin(), in_order.rend());
  for (const auto* records : {&in_order, &reversed}) {
    const ct::EdgeTimes rise = ct::window_edge_times(*records, "A1", true);
    EXPECT_DOUBLE_EQ(rise.cell_ps, 40.5);
    EXPECT_DOUBLE_EQ(rise.low_ps, 40.0);
    EXPECT_DOUBLE_EQ(rise.high_ps, 41.0);
    const ct::EdgeTimes fall = ct::window_edge_times(*records, "A1", false);
    EXPECT_DOUBLE_EQ(fall.low_ps, 30.0);
    EXPECT_DOUBLE_EQ(fall.high_ps, 31.0);
  }
}

TEST(InputCapSteps, MissingExtraOrRepeatedStepFails) {
  expect_error([] { ct::window_edge_times({step(true, 0, 40.5, 40.0)}, "A1", true); },
               "A1 rise: 1 steps where 2 were run");
  expect_error([] { ct::window_edge_times({step(true, 0, 40.5, 40.0), step(false, 1, 30.5, 31.0)}, "A1", false); },
               "A1 fall: 1 steps where 2 were run");
  expect_error(
      [] {
        ct::window_edge_times({step(true, 0, 40.5, 40.0), step(true, 1, 40.5, 41.0), step(true, 2, 40.5, 40.5)},
                              "A1", true);
      },
      "3 steps where 2 were run");
  expect_error([] { ct::window_edge_times({step(true, 1, 40.5, 41.0), step(true, 1, 40.5, 41.0)}, "A1", true); },
               "2 steps where 2 were run");
  expect_error([] { ct::window_edge_times({}, "A1", true); }, "0 steps where 2 were run");
}

TEST(InputCapSteps, StepWithoutAKeyFails) {
  ct::CtRecord low = step(true, 0, 40.5, 40.0);
  low.erase("t_cell_ps");
  expect_error([&] { ct::window_edge_times({low, step(true, 1, 40.5, 41.0)}, "A1", true); },
               "A1 rise: a step has no t_cell_ps");
  ct::CtRecord high = step(true, 1, 40.5, 41.0);
  high.erase("step");
  expect_error([&] { ct::window_edge_times({step(true, 0, 40.5, 40.0), high}, "A1", true); }, "a step has no step");
}

// Database and pin
TEST_F(InputCapDatabase, WrittenInputPinIsRead) {
  const std::string database = write_pin_database((folder / "ct_inv.json").string());
  const ct::PinModel pin = ct::written_input_pin(database, "A1");
  EXPECT_DOUBLE_EQ(pin.rise_capacitance_pf, written_rise_pf);
  EXPECT_DOUBLE_EQ(pin.fall_capacitance_pf, written_fall_pf);
}

TEST_F(InputCapDatabase, MissingDatabaseFails) {
  const std::string database = (folder / "absent.json").string();
  expect_error([&] { ct::written_input_pin(database, "A1"); }, "can't read database " + database);
}

TEST_F(InputCapDatabase, GarbledDatabaseFails) {
  EXPECT_THROW(ct::written_input_pin(CT_SOURCE_DIR "/tests/cases/db/garbled.json", "A1"), ct::Error);
}

TEST_F(InputCapDatabase, MissingOrOutputPinFails) {
  const std::string database = write_pin_database((folder / "ct_inv.json").string());
  expect_error([&] { ct::written_input_pin(database, "B1"); }, database + " has no input pin B1");
  expect_error([&] { ct::written_input_pin(database, "Y"); }, database + " has no input pin Y");
}

// The command
// The database is read before anything else of the cell
TEST_F(InputCapCommand, WithoutDatabaseFailsNamingIt) {
  expect_error(
      [&] {
        run_measure({"-c", "sky130_fd_sc_hd__a21oi_2", "--corner", "tt_025C_1v80", "--kind", "rc", "--pin", "A1",
                     "--build", folder.string(), CT_SOURCE_DIR "/spec/defaults.toml"});
      },
      "can't read database " + folder.string() + "/db/rc/tt_025C_1v80/sky130_fd_sc_hd__a21oi_2.json");
}

// a21oi_2 pin A1 from the kit netlist: the capacitance that the search of
// characterisation finds passes, three times it fails. Every ngspice run
// here loads the kit's models, some 10 s, so the judge's other cases are
// left to the tests above.
TEST_F(InputCapCommand, SearchedCapacitancePassesAndThreeTimesItFails) {
  const std::string cell = "sky130_fd_sc_hd__a21oi_2";
  const std::string build = (folder / "build").string();
  fs::create_directories(folder / "build/netlists");
  fs::create_directories(folder / "build/db/plain/tt_025C_1v80");
  const std::string control = CT_SOURCE_DIR "/spec/defaults.toml";
  const std::string cell_control = std::string(CT_SOURCE_DIR) + "/spec/cells/" + cell + ".toml";
  const std::string kit_spice = ct::read_defaults({control}).kit.library_path() + "/spice/sky130_fd_sc_hd.spice";
  ct::test::write_text(folder / "build/netlists", cell + ".plain.spice",
                       ct::subckt_text(ct::read_subckt(kit_spice, cell)));
  ct::test::write_text(folder / "build/netlists", cell + ".netlist.json", "{\"area_um2\": 8.7584}\n");

  // Search
  ct::CharacteriseOptions options;
  options.cell = cell;
  options.corner = "tt_025C_1v80";
  options.kind = "plain";
  options.control_files = {control, cell_control};
  options.corners_file = CT_SOURCE_DIR "/corners.toml";
  options.build_root = build;
  const ct::CellSetup setup = ct::set_up_cell(options);
  const ct::InputCapSettings settings = setup.control.defaults.input_cap;
  const ct::Session search =
      ct::input_cap_session(setup.request, "A1", setup.groups,
                            ct::read_deck_template(CT_SOURCE_DIR "/decks/input_cap.sp"), settings, "search_A1");
  const ct::SessionResult searched = ct::run_session(search, setup.run.simulator_command);
  ASSERT_TRUE(searched.ok) << searched.failure;
  const ct::InputCapacitance found = ct::read_input_cap(searched.records, settings);

  // Check at the found value and three times it
  const std::string database = build + "/db/plain/tt_025C_1v80/" + cell + ".json";
  const auto measure_at = [&](double factor) {
    write_pin_database(database, cell, factor * found.rise.capacitance_pf, factor * found.fall.capacitance_pf);
    return failure_of([&] {
      run_measure({"-c", cell, "--corner", "tt_025C_1v80", "--kind", "plain", "--pin", "A1", "--build", build,
                   "--corners", CT_SOURCE_DIR "/corners.toml", "--input-cap-deck",
                   CT_SOURCE_DIR "/decks/input_cap.sp", control, cell_control});
    });
  };
  EXPECT_EQ(measure_at(1.0), "");
  EXPECT_NE(measure_at(3.0).find("so the written rise_capacitance does not reproduce"), std::string::npos);
}
