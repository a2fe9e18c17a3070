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
const std::string table_case = CT_SOURCE_DIR "/tests/cases/db/constraint_tables.json";

// A case file with one change, written to a scratch path
std::string changed_case(const std::string& name, const std::function<void(nlohmann::json&)>& change,
                         const std::string& source = constraint_case) {
  nlohmann::json root = nlohmann::json::parse(ct::test::read_text(source));
  change(root);
  const std::string path = temporary_path(name);
  std::ofstream(path) << root.dump(1);
  return path;
}

void expect_case_error(const std::function<void(nlohmann::json&)>& change, const std::string& expected,
                       const std::string& source = constraint_case) {
  const std::string path = changed_case("constraint_bad.json", change, source);
  ct::test::expect_error([&] { ct::read_database(path); }, expected);
}

void expect_same_bound(const std::optional<ct::CriterionBoundRecord>& read,
                       const std::optional<ct::CriterionBoundRecord>& written) {
  ASSERT_EQ(read.has_value(), written.has_value());
  if (!written) return;
  EXPECT_EQ(read->how, written->how);
  EXPECT_EQ(read->bound_ns, written->bound_ns);
  EXPECT_EQ(read->clk_q_ns, written->clk_q_ns);
  EXPECT_EQ(read->window_low_ns, written->window_low_ns);
  EXPECT_EQ(read->window_high_ns, written->window_high_ns);
  EXPECT_EQ(read->steps, written->steps);
}

void expect_same_point(const ct::ConstraintPointRecord& read, const ct::ConstraintPointRecord& written) {
  EXPECT_EQ(read.pin, written.pin);
  EXPECT_EQ(read.related_pin, written.related_pin);
  EXPECT_EQ(read.timing_type, written.timing_type);
  EXPECT_EQ(read.constraint, written.constraint);
  EXPECT_EQ(read.related_pin_transition_ns, written.related_pin_transition_ns);
  EXPECT_EQ(read.constrained_pin_transition_ns, written.constrained_pin_transition_ns);
  EXPECT_EQ(read.q_load_pf, written.q_load_pf);
  EXPECT_EQ(read.pushout_pct, written.pushout_pct);
  EXPECT_EQ(read.reference_offset_ns, written.reference_offset_ns);
  EXPECT_EQ(read.reference_moves, written.reference_moves);
  EXPECT_EQ(read.reference_clk_q_ns, written.reference_clk_q_ns);
  EXPECT_EQ(read.pushout_limit_ns, written.pushout_limit_ns);
  expect_same_bound(read.pushout, written.pushout);
  expect_same_bound(read.pass_fail, written.pass_fail);
  EXPECT_EQ(read.resolution_ns, written.resolution_ns);
  EXPECT_EQ(read.liberty_criterion, written.liberty_criterion);
  EXPECT_EQ(read.kit_ns, written.kit_ns);
  EXPECT_EQ(read.kit_violation_delay_degrade_pct, written.kit_violation_delay_degrade_pct);
}

// One field of a point's pushout or pass_fail object
std::function<void(nlohmann::json&)> set_bound(std::size_t point, const char* criterion, const char* key,
                                               const nlohmann::json& value) {
  return [=](nlohmann::json& root) { root["constraint_points"][point][criterion][key] = value; };
}

}  // namespace

TEST(Database, ConstraintPointsCaseReads) {
  const ct::CellRecord record = ct::read_database(constraint_case);
  ASSERT_EQ(record.constraint_points.size(), 2u);
  EXPECT_TRUE(record.constraint_tables.empty());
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
  ASSERT_TRUE(setup.pushout && setup.pass_fail);
  EXPECT_EQ(setup.pushout->how, "searched");
  EXPECT_DOUBLE_EQ(setup.pushout->bound_ns, 0.0742);
  EXPECT_DOUBLE_EQ(setup.pushout->clk_q_ns, 0.3296);
  EXPECT_EQ(setup.pass_fail->how, "searched");
  EXPECT_DOUBLE_EQ(setup.pass_fail->bound_ns, 0.0513);
  EXPECT_DOUBLE_EQ(setup.pass_fail->clk_q_ns, 0.441);
  EXPECT_DOUBLE_EQ(setup.resolution_ns, 0.0005);
  EXPECT_EQ(setup.pushout->steps, 12);
  EXPECT_EQ(setup.pass_fail->steps, 12);
  EXPECT_DOUBLE_EQ(setup.reference_offset_ns, 2.50833);
  EXPECT_EQ(setup.reference_moves, 0);
  EXPECT_EQ(setup.liberty_criterion, "pushout");
  EXPECT_DOUBLE_EQ(setup.liberty().bound_ns, 0.0742);
  EXPECT_DOUBLE_EQ(setup.kit_ns.value_or(0), 0.0605937);
  EXPECT_DOUBLE_EQ(setup.kit_violation_delay_degrade_pct.value_or(0), 10);
  const ct::ConstraintPointRecord& hold = record.constraint_points[1];
  EXPECT_EQ(hold.timing_type, "hold_rising");
  EXPECT_EQ(hold.constraint, "fall_constraint");
  EXPECT_EQ(hold.liberty_criterion, "pass_fail");
  ASSERT_TRUE(hold.pushout && hold.pass_fail);
  EXPECT_DOUBLE_EQ(hold.pass_fail->bound_ns, -0.0402);
  EXPECT_DOUBLE_EQ(hold.liberty().bound_ns, -0.0402);
  EXPECT_DOUBLE_EQ(hold.reference_offset_ns, 6.525);
  EXPECT_EQ(hold.reference_moves, 1);
  EXPECT_DOUBLE_EQ(hold.pushout->window_low_ns, -1.5);
  EXPECT_DOUBLE_EQ(hold.pushout->window_high_ns, 6.5);
  EXPECT_DOUBLE_EQ(hold.pass_fail->window_low_ns, -5.5);
  EXPECT_DOUBLE_EQ(hold.pass_fail->window_high_ns, 2.5);
  EXPECT_EQ(hold.pushout->steps, 13);
  EXPECT_FALSE(hold.kit_ns);
  EXPECT_FALSE(hold.kit_violation_delay_degrade_pct);
}

TEST(Database, ConstraintPointsRoundTrip) {
  ct::CellRecord record = ct::read_database(constraint_case);
  record.constraint_points[1].kit_ns = -0.0358418;
  record.constraint_points[0].kit_violation_delay_degrade_pct.reset();
  record.constraint_points[1].pushout->how = "continued";
  const std::string path = temporary_path("constraint_round.json");
  ct::write_database(record, path);
  const ct::CellRecord back = ct::read_database(path);
  ASSERT_EQ(back.constraint_points.size(), 2u);
  for (std::size_t index = 0; index < 2; ++index)
    expect_same_point(back.constraint_points[index], record.constraint_points[index]);

  // A cell without constraints writes empty arrays
  ct::write_database(sample_record(), path);
  const std::string text = ct::test::read_text(path);
  EXPECT_NE(text.find("\"constraint_points\": []"), std::string::npos);
  EXPECT_NE(text.find("\"constraint_tables\": []"), std::string::npos);
  const ct::CellRecord empty = ct::read_database(path);
  EXPECT_TRUE(empty.constraint_points.empty());
  EXPECT_TRUE(empty.constraint_tables.empty());
}

TEST(Database, ConstraintPointsKeyMissingFails) {
  expect_case_error([](nlohmann::json& root) { root.erase("constraint_points"); }, "constraint_points");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0].erase("pushout_limit_ns"); },
                    "pushout_limit_ns");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][1].erase("kit_ns"); }, "kit_ns");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0].erase("pass_fail"); }, "pass_fail");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0]["pushout"].erase("window_low_ns"); },
                    "window_low_ns");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][1]["pass_fail"].erase("how"); }, "how");
}

TEST(Database, ConstraintPointsWrongTypeFails) {
  expect_case_error([](nlohmann::json& root) { root["constraint_points"] = nlohmann::json::object(); },
                    "\"constraint_points\" is not an array");
  expect_case_error(set_bound(0, "pushout", "bound_ns", "0.0742"), "\"bound_ns\" is not a number");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0]["kit_ns"] = true; },
                    "\"kit_ns\" is not a number");
  expect_case_error(set_bound(0, "pushout", "steps", 12.5), "\"steps\" is not a whole number");
  expect_case_error(set_bound(1, "pass_fail", "clk_q_ns", true), "\"clk_q_ns\" is not a number");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0]["reference_moves"] = 0.5; },
                    "\"reference_moves\" is not a whole number");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0]["pin"] = 4; }, "type must be string");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0]["pass_fail"] = 0.0513; },
                    "cannot use at() with number");
}

TEST(Database, ConstraintPointUnknownWordFails) {
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0]["timing_type"] = "setup_falling"; },
                    "\"timing_type\" \"setup_falling\" is not setup_rising or hold_rising");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][1]["constraint"] = "rise_transition"; },
                    "\"constraint\" \"rise_transition\" is not rise_constraint or fall_constraint");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0]["liberty_criterion"] = "both"; },
                    "\"liberty_criterion\" \"both\" is not pushout or pass_fail");
}

// Every "how" the searches give reads, and any other word fails in either
// criterion, the Liberty one or the other
TEST(Database, ConstraintBoundHowChecked) {
  for (const char* how : {"searched", "continued", "agreed"}) {
    const ct::CellRecord record =
        ct::read_database(changed_case("constraint_how.json", set_bound(1, "pushout", "how", how)));
    EXPECT_EQ(record.constraint_points[1].pushout->how, how);
  }
  expect_case_error(set_bound(1, "pushout", "how", "bisected"),
                    "\"how\" \"bisected\" is not searched or continued or agreed");
  expect_case_error(set_bound(0, "pushout", "how", "Searched"), "\"how\" \"Searched\" is not");
  expect_case_error(set_bound(1, "pass_fail", "how", ""), "\"how\" \"\" is not");
}

// The criterion the Liberty does not take may be absent, as null
TEST(Database, ConstraintPointOtherCriterionAbsentRoundTrips) {
  const std::string path = changed_case("constraint_other_absent.json", [](nlohmann::json& root) {
    root["constraint_points"][0]["pass_fail"] = nullptr;
    root["constraint_points"][1]["pushout"] = nullptr;
  });
  const ct::CellRecord record = ct::read_database(path);
  ASSERT_EQ(record.constraint_points.size(), 2u);
  const ct::ConstraintPointRecord& setup = record.constraint_points[0];
  EXPECT_EQ(setup.liberty_criterion, "pushout");
  EXPECT_FALSE(setup.pass_fail);
  ASSERT_TRUE(setup.pushout);
  EXPECT_DOUBLE_EQ(setup.liberty().bound_ns, 0.0742);
  EXPECT_FALSE(record.constraint_points[1].pushout);
  EXPECT_DOUBLE_EQ(record.constraint_points[1].liberty().bound_ns, -0.0402);

  const std::string round_path = temporary_path("constraint_other_absent_round.json");
  ct::write_database(record, round_path);
  const nlohmann::json written = nlohmann::json::parse(ct::test::read_text(round_path));
  EXPECT_TRUE(written["constraint_points"][0]["pass_fail"].is_null());
  EXPECT_TRUE(written["constraint_points"][1]["pushout"].is_null());
  const ct::CellRecord back = ct::read_database(round_path);
  for (std::size_t index = 0; index < 2; ++index)
    expect_same_point(back.constraint_points[index], record.constraint_points[index]);
}

TEST(Database, ConstraintPointLibertyBoundAbsentFails) {
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][0]["pushout"] = nullptr; },
                    "constraint point D setup_rising rise_constraint has no bound of its Liberty criterion pushout");
  expect_case_error([](nlohmann::json& root) { root["constraint_points"][1]["pass_fail"] = nullptr; },
                    "constraint point D hold_rising fall_constraint has no bound of its Liberty criterion pass_fail");

  // Both absent fails the same way
  expect_case_error(
      [](nlohmann::json& root) {
        root["constraint_points"][0]["pushout"] = nullptr;
        root["constraint_points"][0]["pass_fail"] = nullptr;
      },
      "has no bound of its Liberty criterion pushout");

  // The record's own accessor throws as well
  ct::ConstraintPointRecord point = ct::read_database(constraint_case).constraint_points[0];
  point.pushout.reset();
  EXPECT_THROW(point.liberty(), ct::Error);
}

// JSON has no infinity or NaN: such a number is refused on writing, because
// it would be written as null and a null kit_ns reads as absent
TEST(Database, ConstraintPointNonFiniteNumberFails) {
  ct::CellRecord record = ct::read_database(constraint_case);
  const std::string path = temporary_path("constraint_non_finite.json");
  std::filesystem::remove(path);
  record.constraint_points[0].pushout->bound_ns = std::nan("");
  ct::test::expect_error([&] { ct::write_database(record, path); },
                         "constraint point D setup_rising of related_pin CLK rise_constraint pushout: bound_ns is not "
                         "finite");
  record = ct::read_database(constraint_case);
  record.constraint_points[1].kit_ns = HUGE_VAL;
  ct::test::expect_error([&] { ct::write_database(record, path); }, "kit_ns is not finite");
  record = ct::read_database(constraint_case);
  record.constraint_points[1].pass_fail->window_low_ns = -HUGE_VAL;
  ct::test::expect_error([&] { ct::write_database(record, path); }, "pass_fail: window_low_ns is not finite");
  EXPECT_FALSE(std::filesystem::exists(path));

  // Read: null where a number belongs, and a number past the range of double
  expect_case_error(set_bound(0, "pass_fail", "bound_ns", nullptr), "\"bound_ns\" is not a number: null");
  std::string text = ct::test::read_text(constraint_case);
  text.replace(text.find("\"bound_ns\": 0.0742"), 18, "\"bound_ns\": 1e999");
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
  expect_case_error(set_bound(1, "pushout", "steps", 0), "fall_constraint: pushout steps 0 is fewer than one");
  expect_case_error(set_bound(1, "pass_fail", "steps", 0), "fall_constraint: pass_fail steps 0 is fewer than one");
  expect_case_error(set_bound(0, "pass_fail", "steps", -1), "rise_constraint: pass_fail steps -1 is fewer than one");
  EXPECT_NO_THROW(ct::read_database(changed_case("constraint_one_step.json", set_bound(1, "pushout", "steps", 1))));
  EXPECT_NO_THROW(ct::read_database(changed_case("constraint_one_step_other.json", set_bound(1, "pass_fail", "steps", 1))));
}

// Each bound lies in its own window, and the reference beyond both windows'
// high ends. The hold point's windows were widened at opposite ends.
TEST(Database, ConstraintPointWindowsAndReferenceChecked) {
  expect_case_error(set_bound(1, "pushout", "window_high_ns", -0.03),
                    "constraint point D hold_rising of related_pin CLK fall_constraint: pushout bound_ns -0.0281 lies "
                    "outside its window (-1.5, -0.03] ns");
  expect_case_error(set_bound(1, "pass_fail", "window_low_ns", -0.0402),
                    "pass_fail bound_ns -0.0402 lies outside its window (-0.0402, 2.5] ns");
  EXPECT_NO_THROW(ct::read_database(
      changed_case("constraint_bound_at_high.json", set_bound(1, "pass_fail", "window_high_ns", -0.0402))));
  const auto set = [](std::size_t point, const char* key, double value) {
    return [=](nlohmann::json& root) { root["constraint_points"][point][key] = value; };
  };
  expect_case_error(set(1, "reference_offset_ns", 6.5),
                    "reference_offset_ns 6.5 does not lie beyond the pushout window's high end 6.5 ns");
  expect_case_error(set_bound(0, "pass_fail", "window_high_ns", 2.6),
                    "reference_offset_ns 2.50833 does not lie beyond the pass_fail window's high end 2.6 ns");
  EXPECT_NO_THROW(ct::read_database(changed_case("constraint_reference_just_beyond.json", set(1, "reference_offset_ns", 6.5001))));

  // An absent criterion has no window to hold the reference back
  expect_case_error(set(1, "reference_offset_ns", 3), "beyond the pushout window's high end 6.5 ns");
  EXPECT_NO_THROW(ct::read_database(changed_case("constraint_reference_other_absent.json", [](nlohmann::json& root) {
    root["constraint_points"][1]["pushout"] = nullptr;
    root["constraint_points"][1]["reference_offset_ns"] = 3;
  })));
}

// ---------------------------------------------------------------------------
// Constraint tables
// ---------------------------------------------------------------------------

namespace {

// A change to the case's one table
std::function<void(nlohmann::json&)> set_table(const std::function<void(nlohmann::json&)>& change) {
  return [=](nlohmann::json& root) { change(root["constraint_tables"][0]); };
}

void expect_table_error(const std::function<void(nlohmann::json&)>& change, const std::string& expected) {
  expect_case_error(set_table(change), expected, table_case);
}

std::string changed_table(const std::string& name, const std::function<void(nlohmann::json&)>& change) {
  return changed_case(name, set_table(change), table_case);
}

// The judging pair's direct search, error_ps off its table value
std::function<void(nlohmann::json&)> judging_error(double error_ps) {
  return [=](nlohmann::json& table) {
    nlohmann::json& pair = table["judging"][0];
    pair["direct_ns"] = pair["table_ns"].get<double>() - error_ps / 1000;
  };
}

void expect_same_check(const ct::ConstraintCheckRecord& read, const ct::ConstraintCheckRecord& written) {
  EXPECT_EQ(read.related_pin_transition_ns, written.related_pin_transition_ns);
  EXPECT_EQ(read.constrained_pin_transition_ns, written.constrained_pin_transition_ns);
  EXPECT_EQ(read.table_ns, written.table_ns);
  EXPECT_EQ(read.direct_ns, written.direct_ns);
  EXPECT_EQ(read.allowed_ns, written.allowed_ns);
  EXPECT_EQ(read.round, written.round);
  EXPECT_EQ(read.other_ns, written.other_ns);
}

}  // namespace

TEST(Database, ConstraintTablesCaseReads) {
  const ct::CellRecord record = ct::read_database(table_case);
  EXPECT_TRUE(record.constraint_points.empty());
  ASSERT_EQ(record.constraint_tables.size(), 1u);
  const ct::ConstraintTableRecord& table = record.constraint_tables[0];
  EXPECT_EQ(table.pin, "D");
  EXPECT_EQ(table.related_pin, "CLK");
  EXPECT_EQ(table.timing_type, "setup_rising");
  EXPECT_EQ(table.constraint, "rise_constraint");
  EXPECT_EQ(table.liberty_criterion, "pushout");
  EXPECT_FALSE(table.settled);
  EXPECT_EQ(table.table.index_1, (std::vector<double>{0.01, 0.5}));
  EXPECT_EQ(table.table.index_2, (std::vector<double>{0.01, 0.5}));
  EXPECT_DOUBLE_EQ(table.table.at(0, 1), 0.181640625);
  EXPECT_DOUBLE_EQ(table.table.at(1, 0), 0.0390625);

  // Entries in row-major order, the first and last with pass-fail in full
  ASSERT_EQ(table.entries.size(), 4u);
  for (std::size_t index = 0; index < 4; ++index) {
    const ct::ConstraintPointRecord& entry = table.entries[index];
    EXPECT_EQ(entry.related_pin_transition_ns, table.table.index_1[index / 2]);
    EXPECT_EQ(entry.constrained_pin_transition_ns, table.table.index_2[index % 2]);
    EXPECT_EQ(entry.liberty().bound_ns, table.table.values[index]);
    EXPECT_EQ(entry.pass_fail.has_value(), index == 0 || index == 3) << index;
  }
  EXPECT_DOUBLE_EQ(table.entries[3].pass_fail->bound_ns, 0.1123046875);
  EXPECT_DOUBLE_EQ(table.entries[3].kit_ns.value_or(0), 0.1321);
  EXPECT_FALSE(table.entries[1].kit_ns);

  ASSERT_EQ(table.centres.size(), 2u);
  EXPECT_DOUBLE_EQ(table.centres[0].related_pin_transition_ns, 0.255);
  EXPECT_DOUBLE_EQ(table.centres[0].table_ns, 0.10888671875);
  EXPECT_DOUBLE_EQ(table.centres[0].allowed_ns, 0.004);
  EXPECT_FALSE(table.centres[1].other_ns);
  EXPECT_TRUE(table.centres[0].passed() && table.centres[1].passed());
  ASSERT_EQ(table.judging.size(), 1u);
  EXPECT_DOUBLE_EQ(table.judging[0].constrained_pin_transition_ns, 0.1846);
  EXPECT_DOUBLE_EQ(table.judging[0].allowed_ns, 0.005);
  EXPECT_DOUBLE_EQ(table.judging[0].other_ns.value_or(0), 0.064453125);
  EXPECT_TRUE(table.judging[0].passed());
  EXPECT_TRUE(table.added_points.empty());
  EXPECT_FALSE(table.missed);
  EXPECT_TRUE(table.miss.empty());
}

TEST(Database, ConstraintTablesRoundTrip) {
  ct::CellRecord record = ct::read_database(table_case);
  ct::ConstraintTableRecord& table = record.constraint_tables[0];
  table.settled = true;
  table.added_points = {"D setup_rising rise_constraint: related_pin_transition 0.255 ns (round 1)"};
  table.judging[0].direct_ns = table.judging[0].table_ns - 0.0062;
  table.missed = true;
  table.miss = "D setup_rising rise_constraint: the judging pair (0.3127, 0.1846) ns misses by 6.20 ps, past 5 ps";
  table.entries[2].pass_fail = table.entries[2].pushout;
  table.entries[2].pass_fail->how = "agreed";
  const std::string path = temporary_path("table_round.json");
  ct::write_database(record, path);
  const ct::CellRecord back = ct::read_database(path);
  ASSERT_EQ(back.constraint_tables.size(), 1u);
  const ct::ConstraintTableRecord& read = back.constraint_tables[0];
  EXPECT_EQ(read.pin, table.pin);
  EXPECT_EQ(read.related_pin, table.related_pin);
  EXPECT_EQ(read.timing_type, table.timing_type);
  EXPECT_EQ(read.constraint, table.constraint);
  EXPECT_EQ(read.liberty_criterion, table.liberty_criterion);
  EXPECT_EQ(read.settled, table.settled);
  EXPECT_EQ(read.table.index_1, table.table.index_1);
  EXPECT_EQ(read.table.index_2, table.table.index_2);
  EXPECT_EQ(read.table.values, table.table.values);
  ASSERT_EQ(read.entries.size(), table.entries.size());
  for (std::size_t index = 0; index < table.entries.size(); ++index)
    expect_same_point(read.entries[index], table.entries[index]);
  ASSERT_EQ(read.centres.size(), table.centres.size());
  for (std::size_t index = 0; index < table.centres.size(); ++index)
    expect_same_check(read.centres[index], table.centres[index]);
  ASSERT_EQ(read.judging.size(), table.judging.size());
  expect_same_check(read.judging[0], table.judging[0]);
  EXPECT_EQ(read.added_points, table.added_points);
  EXPECT_EQ(read.missed, table.missed);
  EXPECT_EQ(read.miss, table.miss);
}

TEST(Database, ConstraintTablesKeyChecked) {
  expect_case_error([](nlohmann::json& root) { root.erase("constraint_tables"); }, "constraint_tables", table_case);
  expect_case_error([](nlohmann::json& root) { root["constraint_tables"] = nlohmann::json::object(); },
                    "\"constraint_tables\" is not an array", table_case);
  expect_table_error([](nlohmann::json& table) { table.erase("judging"); }, "judging");
  expect_table_error([](nlohmann::json& table) { table["settled"] = 0; }, "type must be boolean");
  expect_table_error([](nlohmann::json& table) { table["timing_type"] = "removal_rising"; },
                     "\"timing_type\" \"removal_rising\" is not setup_rising or hold_rising");
  expect_table_error([](nlohmann::json& table) { table["centres"][1]["allowed_ns"] = 0; },
                     "constraint check: allowed_ns 0 is not positive");
  expect_table_error([](nlohmann::json& table) { table["judging"][0]["round"] = 0.5; },
                     "\"round\" is not a whole number");
}

TEST(Database, ConstraintTableEntriesMatchTheGrid) {
  // An entry's slews off the table's index, from either side
  expect_table_error([](nlohmann::json& table) { table["entries"][1]["constrained_pin_transition_ns"] = 0.4; },
                     "constraint table D setup_rising rise_constraint: entry 1 is not the table's entry (0.01, 0.5)");
  expect_table_error([](nlohmann::json& table) { table["entries"][2]["related_pin_transition_ns"] = 0.25; },
                     "entry 2 is not the table's entry (0.5, 0.01)");
  expect_table_error([](nlohmann::json& table) { table["table"]["index_1"][1] = 0.45; },
                     "entry 2 is not the table's entry (0.45, 0.01)");
  expect_table_error([](nlohmann::json& table) { std::swap(table["entries"][1], table["entries"][2]); },
                     "entry 1 is not the table's entry (0.01, 0.5)");

  // A value off its entry's Liberty bound, the pushout search here
  expect_table_error([](nlohmann::json& table) { table["table"]["values"][3] = 0.1407; },
                     "constraint table D setup_rising rise_constraint: value 0.1407 at (0.5, 0.5) is not its entry's "
                     "bound 0.140625");
  expect_table_error([](nlohmann::json& table) { table["table"]["values"][0] = 0.0517578125; },
                     "value 0.0517578125 at (0.01, 0.01) is not its entry's bound 0.07421875");

  // Entries fewer than values, and more
  expect_table_error([](nlohmann::json& table) { table["entries"].erase(3); },
                     "constraint table D setup_rising rise_constraint: 3 entries for 4 table values");
  expect_table_error([](nlohmann::json& table) { table["entries"].push_back(table["entries"][3]); },
                     "5 entries for 4 table values");

  // An entry without its Liberty bound
  expect_table_error([](nlohmann::json& table) { table["entries"][1]["pushout"] = nullptr; },
                     "has no bound of its Liberty criterion pushout");
}

TEST(Database, ConstraintTableMissSaysWhatMissed) {
  expect_table_error([](nlohmann::json& table) { table["missed"] = true; },
                     "constraint table D setup_rising rise_constraint: missed without saying what missed");
  expect_table_error([](nlohmann::json& table) { table["miss"] = "the judging pair misses by 6 ps"; },
                     "constraint table D setup_rising rise_constraint: a miss is given but missed is false");
  const ct::CellRecord record = ct::read_database(changed_table("table_missed.json", [](nlohmann::json& table) {
    table["missed"] = true;
    table["miss"] = "D setup_rising rise_constraint: the centre misses after round 2";
  }));
  EXPECT_TRUE(record.constraint_tables.at(0).missed);
  EXPECT_EQ(record.constraint_tables.at(0).miss, "D setup_rising rise_constraint: the centre misses after round 2");
}

// A judging pair is held to the whole 5 ps bound, and past it the table
// must be marked missed. A centre past its trigger is left to refinement.
TEST(Database, ConstraintTableJudgingPairPastAllowedFails) {
  EXPECT_NO_THROW(ct::read_database(changed_table("table_judging_inside.json", judging_error(4.99))));
  EXPECT_NO_THROW(ct::read_database(changed_table("table_judging_inside_below.json", judging_error(-4.99))));
  expect_table_error(judging_error(5.01), "constraint table D setup_rising rise_constraint: judging pair (0.3127, "
                                          "0.1846) misses by 5.0");
  expect_table_error(judging_error(-5.01), "yet the table is not missed");
  EXPECT_NO_THROW(ct::read_database(changed_table("table_judging_missed.json", [](nlohmann::json& table) {
    judging_error(5.01)(table);
    table["missed"] = true;
    table["miss"] = "D setup_rising rise_constraint: the judging pair (0.3127, 0.1846) ns misses by 5.01 ps, past 5 ps";
  })));
  EXPECT_NO_THROW(ct::read_database(changed_table("table_centre_past.json", [](nlohmann::json& table) {
    table["centres"][0]["direct_ns"] = table["centres"][0]["table_ns"].get<double>() + 0.0062;
  })));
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
