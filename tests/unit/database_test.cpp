// ---------------------------------------------------------------------------
// database_test.cpp - database round trip and bad files
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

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
