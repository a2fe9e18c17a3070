// ---------------------------------------------------------------------------
// database_test.cpp - database round trip and bad files
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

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

std::string temporary_path(const std::string& name) {
  return (std::filesystem::temp_directory_path() / ("ct_db_" + name)).string();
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
