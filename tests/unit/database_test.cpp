// ---------------------------------------------------------------------------
// database_test.cpp - database round trip and bad files
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>

#include <nlohmann/json.hpp>

#include "db/database.h"
#include "test_support.h"

namespace {

ct::CellRecord sample_record() {
  ct::CellRecord record;
  record.cell = "sky130_fd_sc_hd__a21oi_2";
  record.kind = "rc";
  record.corner = {"tt_025C_1v80", "tt", 1.8, 25.0, "tt_025C_1v80", "tt_025C_1v80"};
  record.netlist = "build/netlists/sky130_fd_sc_hd__a21oi_2.rc.spice";
  record.provenance = "test";
  ct::Table2D table{{0.01, 0.1}, {0.001, 0.01}, {0.011, 0.012, 0.021, 0.022}};
  ct::TimingGroup group;
  group.related_pin = "B1";
  group.timing_sense = ct::TimingSense::negative_unate;
  group.when = "!A1&A2";
  group.sdf_cond = "A1 == 1'b0 && A2 == 1'b1";
  group.tables["cell_fall"] = table;
  ct::PinModel output;
  output.name = "Y";
  output.direction = "output";
  output.function = "(!A1&!B1) | (!A2&!B1)";
  output.timing.push_back(group);
  record.model.name = record.cell;
  record.model.area_um2 = 8.7584;
  record.model.pg_pins.push_back({"VPWR", "primary_power", "VPWR"});
  record.model.pins.push_back(output);
  ct::StateRecord state;
  state.related_pin = "B1";
  state.output_pin = "Y";
  state.sense = ct::TimingSense::negative_unate;
  state.deck_hash = "00ff";
  state.tables["cell_fall"] = table;
  record.states.push_back(state);
  return record;
}

// ctest runs each test in a process of its own and in parallel, so the
// scratch name carries the test's name
std::string temporary_path(const std::string& name) {
  const std::string test_name = ::testing::UnitTest::GetInstance()->current_test_info()->name();
  return (std::filesystem::temp_directory_path() / ("ct_db_" + test_name + "_" + name)).string();
}

}  // namespace

TEST(Database, RoundTripKeepsTablesAndConditions) {
  const std::string path = temporary_path("round.json");
  ct::write_database(sample_record(), path);
  const ct::CellRecord back = ct::read_database(path);
  ASSERT_EQ(back.model.pins.size(), 1u);
  const ct::TimingGroup& group = back.model.pins[0].timing.at(0);
  EXPECT_EQ(group.when, "!A1&A2");
  EXPECT_EQ(group.timing_sense, ct::TimingSense::negative_unate);
  EXPECT_DOUBLE_EQ(group.tables.at("cell_fall").at(1, 0), 0.021);
  EXPECT_DOUBLE_EQ(back.model.area_um2, 8.7584);
  EXPECT_EQ(back.states.at(0).deck_hash, "00ff");
  EXPECT_EQ(back.corner.name, "tt_025C_1v80");
}

TEST(Database, TruncatedFileFails) {
  const std::string path = temporary_path("truncated.json");
  ct::write_database(sample_record(), path);
  const std::string text = ct::test::read_text(path);
  std::ofstream(path) << text.substr(0, text.size() / 2);
  EXPECT_THROW(ct::read_database(path), ct::Error);
}

TEST(Database, GarbledFileFails) {
  EXPECT_THROW(ct::read_database(CT_SOURCE_DIR "/tests/cases/db/garbled.json"), ct::Error);
}

TEST(Database, TableOfWrongSizeFails) {
  EXPECT_THROW(ct::read_database(CT_SOURCE_DIR "/tests/cases/db/short_table.json"), ct::Error);
}

TEST(Database, MissingFileFails) {
  EXPECT_THROW(ct::read_database(temporary_path("absent.json")), ct::Error);
}

TEST(Database, MissedTableRoundTrips) {
  ct::CellRecord record = sample_record();
  record.missed = true;
  record.worst_miss.related_pin = "B1";
  record.worst_miss.output_pin = "Y";
  record.worst_miss.when = "!A1&A2";
  record.worst_miss.table = "cell_fall";
  record.worst_miss.slew_ns = 0.75;
  record.worst_miss.load_pf = 0.0825;
  record.worst_miss.table_ns = 0.412;
  record.worst_miss.direct_ns = 0.431;
  record.worst_miss.allowed_ns = 0.01724;
  record.worst_miss.round = 3;
  record.worst_miss_bound_ns = 0.02155;
  record.miss_check = "midpoint";
  const std::string path = temporary_path("missed.json");
  ct::write_database(record, path);
  const ct::CellRecord back = ct::read_database(path);
  EXPECT_TRUE(back.missed);
  EXPECT_EQ(back.worst_miss.related_pin, "B1");
  EXPECT_EQ(back.worst_miss.output_pin, "Y");
  EXPECT_EQ(back.worst_miss.when, "!A1&A2");
  EXPECT_EQ(back.worst_miss.table, "cell_fall");
  EXPECT_DOUBLE_EQ(back.worst_miss.slew_ns, 0.75);
  EXPECT_DOUBLE_EQ(back.worst_miss.load_pf, 0.0825);
  EXPECT_DOUBLE_EQ(back.worst_miss.table_ns, 0.412);
  EXPECT_DOUBLE_EQ(back.worst_miss.direct_ns, 0.431);
  EXPECT_DOUBLE_EQ(back.worst_miss.allowed_ns, 0.01724);
  EXPECT_EQ(back.worst_miss.round, 3);
  EXPECT_DOUBLE_EQ(back.worst_miss_bound_ns, 0.02155);
  EXPECT_EQ(back.miss_check, "midpoint");
  EXPECT_DOUBLE_EQ(back.model.pins.at(0).timing.at(0).tables.at("cell_fall").at(1, 0), 0.021);
  EXPECT_NE(ct::describe_miss(back).find("missed the refinement threshold after round 3"), std::string::npos);
  // The same miss found at an unseen point
  record.miss_check = "unseen";
  ct::write_database(record, path);
  EXPECT_NE(ct::describe_miss(ct::read_database(path)).find("missed the bound at an unseen point in unseen round 3"),
            std::string::npos);
  record.miss_check = "elsewhere";
  ct::write_database(record, path);
  ct::test::expect_error([&] { ct::read_database(path); }, "miss_check \"elsewhere\" is not midpoint or unseen");
}

TEST(Database, UnseenChecksRoundTrip) {
  ct::CellRecord record = ct::read_database(CT_SOURCE_DIR "/tests/cases/db/missed_valid.json");
  record.missed = false;
  record.unseen_rounds = 2;
  ct::UnseenCheck delay;
  delay.point = {"A", "Y", "B", "cell_rise", 0.0731, 0.0123, 0.1012, 0.1008, 0.005, 1};
  delay.has_regression = true;
  delay.regression_ns = 0.0987;
  ct::UnseenCheck transition;
  transition.point = {"A", "Y", "", "rise_transition", 0.0731, 0.0123, 0.051, 0.052, 0.0026, 1};
  record.unseen = {delay, transition};
  const std::string path = temporary_path("unseen.json");
  ct::write_database(record, path);
  const ct::CellRecord back = ct::read_database(path);
  EXPECT_EQ(back.unseen_rounds, 2);
  ASSERT_EQ(back.unseen.size(), 2u);
  EXPECT_TRUE(back.unseen[0].has_regression);
  EXPECT_DOUBLE_EQ(back.unseen[0].regression_ns, 0.0987);
  EXPECT_EQ(back.unseen[0].point.table, "cell_rise");
  EXPECT_EQ(back.unseen[0].point.round, 1);
  EXPECT_FALSE(back.unseen[1].has_regression);
  EXPECT_EQ(back.unseen[1].point.when, "");
  EXPECT_TRUE(back.miss_check.empty());
}

TEST(Database, MissCheckWithoutMissFails) {
  ct::test::expect_error([&] { ct::read_database(CT_SOURCE_DIR "/tests/cases/db/miss_check_without_miss.json"); },
                         "miss_check is set but missed is false");
  ct::test::expect_error([&] { ct::read_database(CT_SOURCE_DIR "/tests/cases/db/unseen_regression_string.json"); },
                         "regression_ns");
}

TEST(Database, PassedCellReadsNotMissed) {
  const std::string path = temporary_path("passed.json");
  ct::write_database(sample_record(), path);
  EXPECT_NE(ct::test::read_text(path).find("\"worst_miss\": null"), std::string::npos);
  EXPECT_FALSE(ct::read_database(path).missed);
}

TEST(Database, MissedCaseReads) {
  const ct::CellRecord record = ct::read_database(CT_SOURCE_DIR "/tests/cases/db/missed_valid.json");
  EXPECT_TRUE(record.missed);
  EXPECT_DOUBLE_EQ(record.worst_miss_bound_ns, 0.002);
}

TEST(Database, MissedFlagGarbledFails) {
  const std::string cases = CT_SOURCE_DIR "/tests/cases/db/";
  ct::test::expect_error([&] { ct::read_database(cases + "missed_key_absent.json"); }, "missed");
  ct::test::expect_error([&] { ct::read_database(cases + "missed_wrong_type.json"); }, "type must be boolean");
  ct::test::expect_error([&] { ct::read_database(cases + "missed_without_worst.json"); },
                         "missed is true but worst_miss is null");
  ct::test::expect_error([&] { ct::read_database(cases + "worst_without_missed.json"); },
                         "missed is false but worst_miss is object");
  ct::test::expect_error([&] { ct::read_database(cases + "missed_within_allowed.json"); }, "so it is no miss");
  ct::test::expect_error([&] { ct::read_database(cases + "missed_without_bound.json"); }, "bound_ns");
}

// A boolean or a fraction where a number or a count belongs fails rather
// than reading as 1.0 or a truncated count
TEST(Database, WrongNumberTypesFail) {
  const std::string cases = CT_SOURCE_DIR "/tests/cases/db/";
  ct::test::expect_error([&] { ct::read_database(cases + "area_as_boolean.json"); },
                         "\"area_um2\" is not a number");
  ct::test::expect_error([&] { ct::read_database(cases + "round_not_whole.json"); },
                         "\"round\" is not a whole number");
  ct::test::expect_error([&] { ct::read_database(cases + "table_value_string.json"); },
                         "\"values\" holds a value that is not a number");
}

TEST(Database, InputCapacitanceRoundTrips) {
  ct::CellRecord record = ct::read_database(CT_SOURCE_DIR "/tests/cases/db/missed_valid.json");
  ct::PinCapacitanceRecord pin;
  pin.pin = "A1";
  pin.when = "A2&!B1";
  pin.rise = {0.00231, 0.00252, 2.305, 2.315, 12};
  pin.fall = {0.00224, 0.00239, 2.235, 2.245, 12};
  pin.deck_hash = "0123";
  record.input_capacitance = {pin};
  const std::string path = temporary_path("input_cap.json");
  ct::write_database(record, path);
  const ct::CellRecord back = ct::read_database(path);
  ASSERT_EQ(back.input_capacitance.size(), 1u);
  EXPECT_EQ(back.input_capacitance[0].when, "A2&!B1");
  EXPECT_DOUBLE_EQ(back.input_capacitance[0].rise.capacitance_pf, 0.00231);
  EXPECT_DOUBLE_EQ(back.input_capacitance[0].fall.charge_capacitance_pf, 0.00239);
  EXPECT_EQ(back.input_capacitance[0].fall.steps, 12);

  // No search result: a zero capacitance, or a bracket the wrong way round
  record.input_capacitance[0].rise.capacitance_pf = 0;
  ct::write_database(record, path);
  ct::test::expect_error([&] { ct::read_database(path); }, "is no search result");
  record.input_capacitance[0].rise = {0.00231, 0.00252, 2.315, 2.305, 12};
  ct::write_database(record, path);
  ct::test::expect_error([&] { ct::read_database(path); }, "is no search result");
}

namespace {

ct::CellRecord flop_record() {
  ct::CellRecord record = sample_record();
  record.cell = record.model.name = "sky130_fd_sc_hd__dfrtp_4";
  record.model.has_ff = true;
  record.model.ff.clocked_on = "CLK";
  record.model.ff.next_state = "D";
  record.model.ff.clear = "!RESET_B";
  ct::PinModel clock;
  clock.name = "CLK";
  clock.direction = "input";
  clock.clock = true;
  record.model.pins.insert(record.model.pins.begin(), clock);
  record.model.pins.back().function = "IQ";
  record.model.pins.back().timing.at(0).timing_type = "clear";
  record.states.at(0).timing_type = "clear";
  return record;
}

}  // namespace

TEST(Database, FlopRoundTripKeepsFfGroupAndTimingTypes) {
  const std::string path = temporary_path("flop.json");
  ct::write_database(flop_record(), path);
  const ct::CellRecord back = ct::read_database(path);
  ASSERT_TRUE(back.model.has_ff);
  EXPECT_EQ(back.model.ff.state_variable, "IQ");
  EXPECT_EQ(back.model.ff.inverted_variable, "IQ_N");
  EXPECT_EQ(back.model.ff.clocked_on, "CLK");
  EXPECT_EQ(back.model.ff.next_state, "D");
  EXPECT_EQ(back.model.ff.clear, "!RESET_B");
  EXPECT_TRUE(back.model.pins.at(0).clock);
  EXPECT_EQ(back.model.pins.at(1).timing.at(0).timing_type, "clear");
  EXPECT_EQ(back.states.at(0).timing_type, "clear");
  const ct::CellRecord plain = [&] {
    ct::write_database(sample_record(), path);
    return ct::read_database(path);
  }();
  EXPECT_FALSE(plain.model.has_ff);
  EXPECT_EQ(plain.states.at(0).timing_type, "combinational");
}

TEST(Database, BadFlopFieldsFail) {
  const std::string path = temporary_path("flop_bad.json");
  ct::write_database(flop_record(), path);
  const nlohmann::json written = nlohmann::json::parse(ct::test::read_text(path));
  auto with = [&](const std::function<void(nlohmann::json&)>& change) {
    nlohmann::json changed = written;
    change(changed);
    std::ofstream(path) << changed.dump(1);
  };
  with([](nlohmann::json& root) { root["states"][0]["timing_type"] = "preset"; });
  ct::test::expect_error([&] { ct::read_database(path); }, "state timing_type \"preset\"");
  with([](nlohmann::json& root) { root["model"]["ff"]["next_state"] = ""; });
  ct::test::expect_error([&] { ct::read_database(path); }, "no clocked_on or next_state");
  with([](nlohmann::json& root) { root["model"]["ff"] = "D"; });
  ct::test::expect_error([&] { ct::read_database(path); }, "\"ff\" is neither null nor a group");
  with([](nlohmann::json& root) { root["model"].erase("ff"); });
  EXPECT_THROW(ct::read_database(path), ct::Error);
}

// ---------------------------------------------------------------------------
// Constraint points
// ---------------------------------------------------------------------------

namespace {

const std::string constraint_case = CT_SOURCE_DIR "/tests/cases/db/constraint_points.json";

// The case file with one change, written to a scratch path
std::string changed_case(const std::string& name, const std::function<void(nlohmann::json&)>& change) {
  nlohmann::json root = nlohmann::json::parse(ct::test::read_text(constraint_case));
  change(root);
  const std::string path = temporary_path(name);
  std::ofstream(path) << root.dump(1);
  return path;
}

void expect_case_error(const std::function<void(nlohmann::json&)>& change, const std::string& expected) {
  const std::string path = changed_case("constraint_bad.json", change);
  ct::test::expect_error([&] { ct::read_database(path); }, expected);
}

}  // namespace

TEST(Database, ConstraintPointsCaseReads) {
  const ct::CellRecord record = ct::read_database(constraint_case);
  ASSERT_EQ(record.constraint_points.size(), 2u);
  const ct::ConstraintPointRecord& setup = record.constraint_points[0];
  EXPECT_EQ(setup.pin, "D");
  EXPECT_EQ(setup.related_pin, "CLK");
  EXPECT_EQ(setup.timing_type, "setup_rising");
  EXPECT_EQ(setup.constraint, "rise_constraint");
  EXPECT_DOUBLE_EQ(setup.related_pin_transition_ns, 0.01);
  EXPECT_DOUBLE_EQ(setup.constrained_pin_transition_ns, 0.01);
  EXPECT_DOUBLE_EQ(setup.q_load_pf, 0.0017);
  EXPECT_DOUBLE_EQ(setup.pushout_pct, 10);
  EXPECT_DOUBLE_EQ(setup.reference_clk_q_ns, 0.3);
  EXPECT_DOUBLE_EQ(setup.pushout_limit_ns, 0.33);
  EXPECT_DOUBLE_EQ(setup.pushout_ns, 0.0742);
  EXPECT_DOUBLE_EQ(setup.pushout_clk_q_ns, 0.3296);
  EXPECT_DOUBLE_EQ(setup.pass_fail_ns, 0.0513);
  EXPECT_DOUBLE_EQ(setup.pass_fail_clk_q_ns, 0.441);
  EXPECT_DOUBLE_EQ(setup.resolution_ns, 0.0005);
  EXPECT_EQ(setup.pushout_steps, 12);
  EXPECT_EQ(setup.pass_fail_steps, 12);
  EXPECT_DOUBLE_EQ(setup.reference_offset_ns, 2.50833);
  EXPECT_EQ(setup.reference_moves, 0);
  EXPECT_EQ(setup.liberty_criterion, "pushout");
  EXPECT_DOUBLE_EQ(setup.kit_ns.value_or(0), 0.0605937);
  EXPECT_DOUBLE_EQ(setup.kit_violation_delay_degrade_pct.value_or(0), 10);
  const ct::ConstraintPointRecord& hold = record.constraint_points[1];
  EXPECT_EQ(hold.timing_type, "hold_rising");
  EXPECT_EQ(hold.constraint, "fall_constraint");
  EXPECT_EQ(hold.liberty_criterion, "pass_fail");
  EXPECT_DOUBLE_EQ(hold.pass_fail_ns, -0.0402);
  EXPECT_DOUBLE_EQ(hold.reference_offset_ns, 6.525);
  EXPECT_EQ(hold.reference_moves, 1);
  EXPECT_DOUBLE_EQ(hold.pushout_window_low_ns, -1.5);
  EXPECT_DOUBLE_EQ(hold.pushout_window_high_ns, 6.5);
  EXPECT_DOUBLE_EQ(hold.pass_fail_window_low_ns, -5.5);
  EXPECT_DOUBLE_EQ(hold.pass_fail_window_high_ns, 2.5);
  EXPECT_EQ(hold.pushout_steps, 13);
  EXPECT_FALSE(hold.kit_ns);
  EXPECT_FALSE(hold.kit_violation_delay_degrade_pct);
}

TEST(Database, ConstraintPointsRoundTrip) {
  ct::CellRecord record = ct::read_database(constraint_case);
  record.constraint_points[1].kit_ns = -0.0358418;
  record.constraint_points[0].kit_violation_delay_degrade_pct.reset();
  const std::string path = temporary_path("constraint_round.json");
  ct::write_database(record, path);
  const ct::CellRecord back = ct::read_database(path);
  ASSERT_EQ(back.constraint_points.size(), 2u);
  for (std::size_t index = 0; index < 2; ++index) {
    const ct::ConstraintPointRecord& written = record.constraint_points[index];
    const ct::ConstraintPointRecord& read = back.constraint_points[index];
    EXPECT_EQ(read.pin, written.pin);
    EXPECT_EQ(read.related_pin, written.related_pin);
    EXPECT_EQ(read.timing_type, written.timing_type);
    EXPECT_EQ(read.constraint, written.constraint);
    EXPECT_EQ(read.related_pin_transition_ns, written.related_pin_transition_ns);
    EXPECT_EQ(read.constrained_pin_transition_ns, written.constrained_pin_transition_ns);
    EXPECT_EQ(read.q_load_pf, written.q_load_pf);
    EXPECT_EQ(read.pushout_pct, written.pushout_pct);
    EXPECT_EQ(read.reference_clk_q_ns, written.reference_clk_q_ns);
    EXPECT_EQ(read.pushout_limit_ns, written.pushout_limit_ns);
    EXPECT_EQ(read.pushout_ns, written.pushout_ns);
    EXPECT_EQ(read.pushout_clk_q_ns, written.pushout_clk_q_ns);
    EXPECT_EQ(read.pass_fail_ns, written.pass_fail_ns);
    EXPECT_EQ(read.pass_fail_clk_q_ns, written.pass_fail_clk_q_ns);
    EXPECT_EQ(read.resolution_ns, written.resolution_ns);
    EXPECT_EQ(read.pushout_steps, written.pushout_steps);
    EXPECT_EQ(read.pass_fail_steps, written.pass_fail_steps);
    EXPECT_EQ(read.reference_offset_ns, written.reference_offset_ns);
    EXPECT_EQ(read.reference_moves, written.reference_moves);
    EXPECT_EQ(read.pushout_window_low_ns, written.pushout_window_low_ns);
    EXPECT_EQ(read.pushout_window_high_ns, written.pushout_window_high_ns);
    EXPECT_EQ(read.pass_fail_window_low_ns, written.pass_fail_window_low_ns);
    EXPECT_EQ(read.pass_fail_window_high_ns, written.pass_fail_window_high_ns);
    EXPECT_EQ(read.liberty_criterion, written.liberty_criterion);
    EXPECT_EQ(read.kit_ns, written.kit_ns);
    EXPECT_EQ(read.kit_violation_delay_degrade_pct, written.kit_violation_delay_degrade_pct);
  }

  // A cell without constraints writes an empty array
  ct::write_database(sample_record(), path);
  EXPECT_NE(ct::test::read_text(path).find("\"constraint_points\": []"), std::string::npos);
  EXPECT_TRUE(ct::read_database(path).constraint_points.empty());
}

TEST(Database, ConstraintPointsKeyMissingFails) {
  expect_case_error([](nlohmann::json& root) { root.erase("constraint_points"); }, "constraint_points");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0].erase("pushout_limit_ns"); },
                    "pushout_limit_ns");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][1].erase("kit_ns"); }, "kit_ns");
}

TEST(Database, ConstraintPointsWrongTypeFails) {
  expect_case_error([](nlohmann::json& root) { root["constraint_points"] = nlohmann::json::object(); },
                    "\"constraint_points\" is not an array");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0]["pushout_ns"] = "0.0742"; },
                    "\"pushout_ns\" is not a number");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0]["kit_ns"] = true; },
                    "\"kit_ns\" is not a number");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0]["pushout_steps"] = 12.5; },
                    "\"pushout_steps\" is not a whole number");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0]["reference_moves"] = 0.5; },
                    "\"reference_moves\" is not a whole number");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0]["pin"] = 4; }, "type must be string");
}

TEST(Database, ConstraintPointUnknownWordFails) {
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0]["timing_type"] = "setup_falling"; },
                    "\"timing_type\" \"setup_falling\" is not setup_rising or hold_rising");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][1]["constraint"] = "rise_transition"; },
                    "\"constraint\" \"rise_transition\" is not rise_constraint or fall_constraint");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0]["liberty_criterion"] = "both"; },
                    "\"liberty_criterion\" \"both\" is not pushout or pass_fail");
}

// JSON has no infinity or NaN: such a number is refused on writing, because
// it would be written as null and a null kit_ns reads as absent
TEST(Database, ConstraintPointNonFiniteNumberFails) {
  ct::CellRecord record = ct::read_database(constraint_case);
  const std::string path = temporary_path("constraint_non_finite.json");
  std::filesystem::remove(path);
  record.constraint_points[0].pushout_ns = std::nan("");
  ct::test::expect_error([&] { ct::write_database(record, path); },
                         "constraint point D setup_rising of related_pin CLK rise_constraint: pushout_ns is not finite");
  record = ct::read_database(constraint_case);
  record.constraint_points[1].kit_ns = HUGE_VAL;
  ct::test::expect_error([&] { ct::write_database(record, path); }, "kit_ns is not finite");
  EXPECT_FALSE(std::filesystem::exists(path));

  // Read: null where a number belongs, and a number past the range of double
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0]["pass_fail_ns"] = nullptr; },
                    "\"pass_fail_ns\" is not a number: null");
  std::string text = ct::test::read_text(constraint_case);
  text.replace(text.find("\"pushout_ns\": 0.0742"), 20, "\"pushout_ns\": 1e999");
  std::ofstream(path) << text;
  ct::test::expect_error([&] { ct::read_database(path); }, "number overflow");
}

TEST(Database, ConstraintPointInconsistentFails) {
  // The limit is 0.33 ns; 1e-5 of it either way is the tolerance, since the
  // deck prints the reference and the limit to six significant digits
  const auto limit_off = [](double factor) {
    return [factor](nlohmann::json& root) { root["constraint_points"][0]["pushout_limit_ns"] = 0.33 * factor; };
  };
  expect_case_error(limit_off(1 + 2e-5),
                    "constraint point D setup_rising of related_pin CLK rise_constraint: pushout_limit_ns 0.3300066 is "
                    "not reference_clk_q_ns 0.3 * (1 + pushout_pct 10 / 100) = 0.33");
  expect_case_error(limit_off(1 - 2e-5), "pushout_limit_ns 0.3299934 is not");
  EXPECT_NO_THROW(ct::read_database(changed_case("constraint_near.json", limit_off(1 + 5e-6))));
  EXPECT_NO_THROW(ct::read_database(changed_case("constraint_near_below.json", limit_off(1 - 5e-6))));
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][1]["pushout_pct"] = 5; },
                    "constraint point D hold_rising of related_pin CLK fall_constraint: pushout_limit_ns 0.341 is not");

  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0]["resolution_ns"] = 0; },
                    "rise_constraint: resolution_ns 0 is not positive");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0]["resolution_ns"] = -0.0005; },
                    "resolution_ns -0.0005 is not positive");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][1]["pushout_steps"] = 0; },
                    "fall_constraint: pushout_steps 0 or pass_fail_steps 13 is fewer than one");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][1]["pass_fail_steps"] = 0; },
                    "fall_constraint: pushout_steps 13 or pass_fail_steps 0 is fewer than one");
  EXPECT_NO_THROW(ct::read_database(changed_case("constraint_one_step.json", [](nlohmann::json& root) {
    root["constraint_points"][1]["pushout_steps"] = 1;
  })));
}

// Each bound lies in its own window, and the reference beyond both windows'
// high ends. The hold point's windows were widened at opposite ends.
TEST(Database, ConstraintPointWindowsAndReferenceChecked) {
  const auto set = [](std::size_t point, const char* key, double value) {
    return [=](nlohmann::json& root) { root["constraint_points"][point][key] = value; };
  };
  expect_case_error(set(1, "pushout_window_high_ns", -0.03),
                    "hold_rising of related_pin CLK fall_constraint: pushout_ns -0.0281 lies outside its window (-1.5, "
                    "-0.03] ns");
  expect_case_error(set(1, "pass_fail_window_low_ns", -0.0402),
                    "pass_fail_ns -0.0402 lies outside its window (-0.0402, 2.5] ns");
  EXPECT_NO_THROW(ct::read_database(changed_case("constraint_bound_at_high.json", set(1, "pass_fail_window_high_ns", -0.0402))));
  expect_case_error(set(1, "reference_offset_ns", 6.5),
                    "reference_offset_ns 6.5 does not lie beyond the pushout window's high end 6.5 ns");
  expect_case_error(set(0, "pass_fail_window_high_ns", 2.6),
                    "reference_offset_ns 2.50833 does not lie beyond the pass_fail window's high end 2.6 ns");
  EXPECT_NO_THROW(ct::read_database(changed_case("constraint_reference_just_beyond.json", set(1, "reference_offset_ns", 6.5001))));
}

// Pairs that started from a settled grid
TEST(Database, SettledPairsRoundTrip) {
  const std::string path = temporary_path("settled.json");
  ct::CellRecord record = sample_record();
  record.settled = {{"B1", "Y"}};
  ct::write_database(record, path);
  EXPECT_EQ(ct::read_database(path).settled, record.settled);
  ct::write_database(sample_record(), path);
  EXPECT_TRUE(ct::read_database(path).settled.empty());
}

TEST(Database, BadSettledPairsFail) {
  const std::string path = temporary_path("settled_bad.json");
  ct::write_database(sample_record(), path);
  std::ifstream in(path);
  const nlohmann::json good = nlohmann::json::parse(in);
  const std::pair<std::function<void(nlohmann::json&)>, const char*> cases[] = {
      {[](nlohmann::json& root) { root.erase("settled_grids"); }, "settled_grids"},
      {[](nlohmann::json& root) { root["settled_grids"] = "B1"; }, "\"settled_grids\" is not an array"},
      {[](nlohmann::json& root) { root["settled_grids"] = {{{"related_pin", "B1"}}}; }, "output_pin"},
      {[](nlohmann::json& root) {
         root["settled_grids"] = {{{"related_pin", "A1"}, {"output_pin", "Y"}}};
       },
       "settled grid A1 -> Y is no pair of the states"},
      {[](nlohmann::json& root) {
         root["settled_grids"] = {{{"related_pin", "B1"}, {"output_pin", "Y"}},
                                  {{"related_pin", "B1"}, {"output_pin", "Y"}}};
       },
       "settled grid B1 -> Y is listed twice"}};
  for (const auto& [change, expected] : cases) {
    nlohmann::json root = good;
    change(root);
    std::ofstream(path) << root.dump(1);
    ct::test::expect_error([&] { ct::read_database(path); }, expected);
  }
}

// The grids that settle reads, from a database of any commit
TEST(Database, GridsOfEveryPair) {
  const std::string path = temporary_path("grids.json");
  ct::CellRecord record = sample_record();
  ct::StateRecord other = record.states.front();
  other.related_pin = "A1";
  other.tables["cell_fall"] = {{0.01, 0.05, 0.1}, {0.001, 0.01}, {1, 2, 3, 4, 5, 6}};
  other.tables["fall_transition"] = other.tables["cell_fall"];
  record.states.push_back(other);
  ct::write_database(record, path);
  const ct::DatabaseGrids grids = ct::read_database_grids(path);
  EXPECT_EQ(grids.cell, "sky130_fd_sc_hd__a21oi_2");
  EXPECT_EQ(grids.kind, "rc");
  EXPECT_EQ(grids.corner, "tt_025C_1v80");
  EXPECT_EQ(grids.provenance, "test");
  ASSERT_EQ(grids.grids.size(), 2u);
  EXPECT_EQ(grids.grids.at({"A1", "Y"}).input_transition_ns, (std::vector<double>{0.01, 0.05, 0.1}));
  EXPECT_EQ(grids.grids.at({"B1", "Y"}).output_load_pf, (std::vector<double>{0.001, 0.01}));
}

TEST(Database, GridsOfABadDatabaseFail) {
  const std::string path = temporary_path("grids_bad.json");
  ct::test::expect_error([&] { ct::read_database_grids(path + ".absent"); }, "can't read database");
  ct::test::expect_error([&] { ct::read_database_grids(CT_SOURCE_DIR "/tests/cases/db/garbled.json"); },
                         "garbled.json");

  ct::CellRecord record = sample_record();
  ct::write_database(record, path);
  std::ifstream in(path);
  const nlohmann::json good = nlohmann::json::parse(in);
  const std::pair<std::function<void(nlohmann::json&)>, const char*> cases[] = {
      {[](nlohmann::json& root) { root.erase("provenance"); }, "provenance"},
      {[](nlohmann::json& root) { root["missed"] = "no"; }, "type must be boolean"},
      {[](nlohmann::json& root) { root["states"] = nlohmann::json::array(); }, "no list of measured states"},
      {[](nlohmann::json& root) { root["states"][0]["tables"] = nlohmann::json::object(); }, "has no table"},
      {[](nlohmann::json& root) { root["states"][0]["tables"]["cell_fall"]["values"] = {1, 2, 3}; }, "3 values"},
      {[](nlohmann::json& root) {
         root["states"][0]["tables"]["fall_transition"] = root["states"][0]["tables"]["cell_fall"];
         root["states"][0]["tables"]["fall_transition"]["index_1"] = {0.01, 0.2};
       },
       "fall_transition of B1 -> Y lies on another grid"}};
  for (const auto& [change, expected] : cases) {
    nlohmann::json root = good;
    change(root);
    std::ofstream(path) << root.dump(1);
    ct::test::expect_error([&] { ct::read_database_grids(path); }, expected);
  }
}
