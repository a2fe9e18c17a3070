// ---------------------------------------------------------------------------
// spec_corners_test.cpp - reader of corners.toml
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>

#include "core/types.h"
#include "spec/corners.h"
#include "test_support.h"

using ct::test::failure_of;

namespace {

const std::string corners_file = std::string(CT_SOURCE_DIR) + "/corners.toml";
std::string case_file(const std::string& name) { return std::string(CT_SOURCE_DIR) + "/tests/cases/spec/" + name; }

ct::KitSettings project_kit() {
  return ct::read_defaults({std::string(CT_SOURCE_DIR) + "/spec/defaults.toml"}).kit;
}

std::string corners_failure(const std::string& name) {
  return failure_of([&] { ct::read_corners({case_file(name)}, project_kit()); });
}

}  // namespace

TEST(SpecCorners, ProjectFile) {
  ct::KitSettings kit = project_kit();
  auto corners = ct::read_corners({corners_file}, kit);
  ASSERT_EQ(corners.size(), 6u);
  const char* names[] = {"tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v62",
                         "ss_125C_1v62", "ff_n40C_1v98", "ff_125C_1v98"};
  for (std::size_t i = 0; i < corners.size(); ++i) {
    EXPECT_EQ(corners[i].corner.name, names[i]);
    EXPECT_FALSE(corners[i].extrapolates) << names[i];
  }
  const ct::Corner& tt = corners[0].corner;
  EXPECT_EQ(tt.process, "tt");
  EXPECT_DOUBLE_EQ(tt.vdd_v, 1.80);
  EXPECT_DOUBLE_EQ(tt.temperature_c, 25.0);
  EXPECT_EQ(tt.kit_lib, kit.liberty_path("tt_025C_1v80"));
  EXPECT_EQ(tt.grid_lib, kit.liberty_path("tt_025C_1v80"));

  // kit_lib "none" is empty; the grid comes from another shipped corner
  const ct::Corner& ss_cold = corners[2].corner;
  EXPECT_EQ(ss_cold.kit_lib, "");
  EXPECT_EQ(ss_cold.grid_lib, kit.library_path() + "/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib");
  EXPECT_DOUBLE_EQ(ss_cold.vdd_v, 1.62);
  EXPECT_DOUBLE_EQ(ss_cold.temperature_c, -40.0);
  EXPECT_EQ(corners[5].corner.grid_lib, kit.liberty_path("ff_100C_1v95"));
  EXPECT_EQ(corners[5].corner.process, "ff");
}

TEST(SpecCorners, LaterFileReplacesTheList) {
  auto corners = ct::read_corners({corners_file, case_file("corners_one.toml")}, project_kit());
  ASSERT_EQ(corners.size(), 1u);
  EXPECT_EQ(corners[0].corner.name, "tt_025C_1v80");
}

TEST(SpecCorners, TemperatureSpan) {
  // -40 and 125 lie inside the model span; -40.5 and 125.5 are accepted and flagged
  auto corners = ct::read_corners({case_file("corners_temperature_edges.toml")}, project_kit());
  ASSERT_EQ(corners.size(), 4u);
  EXPECT_FALSE(corners[0].extrapolates);
  EXPECT_FALSE(corners[1].extrapolates);
  EXPECT_DOUBLE_EQ(corners[1].corner.temperature_c, 125.0);  // integer 125 read as a number
  EXPECT_TRUE(corners[2].extrapolates);
  EXPECT_TRUE(corners[3].extrapolates);
}

TEST(SpecCorners, SmallVddAccepted) {
  auto corners = ct::read_corners({case_file("corners_vdd_small.toml")}, project_kit());
  ASSERT_EQ(corners.size(), 1u);
  EXPECT_DOUBLE_EQ(corners[0].corner.vdd_v, 0.01);
}

TEST(SpecCorners, BadFilesFail) {
  const std::pair<const char*, const char*> cases[] = {
      {"corners_garbled.toml", "corners_garbled.toml:5:"},
      {"corners_truncated.toml", "corners_truncated.toml:8:"},
      {"corners_missing_key.toml", "corner #1.vdd: missing key"},
      {"corners_unknown_key.toml", "corner #1.voltage: unknown key"},
      {"corners_unknown_top_key.toml", "corners: unknown key"},
      {"corners_wrong_type.toml", "corner #1.vdd: expected a number, found a string"},
      {"corners_not_array.toml", "corner: expected an array of tables [[corner]], found a table"},
      {"corners_none.toml", "corner: missing key"},
      {"corners_bad_process.toml", "corner #1.process: \"fs\" is not tt, ss or ff"},
      {"corners_vdd_zero.toml", "corner #1.vdd: must be above 0 V, got 0"},
      {"corners_vdd_negative.toml", "corner #1.vdd: must be above 0 V, got -1.8"},
      {"corners_duplicate.toml", "corner #2.name: corner name \"tt_025C_1v80\" given twice"},
      {"corners_bad_grid.toml", "corner #1.grid_from: no shipped Liberty for \"ff_125C_1v98\""},
      {"corners_grid_none.toml", "corner #1.grid_from: no shipped Liberty for \"none\""},
      {"corners_bad_kit_lib.toml", "corner #1.kit_lib: no shipped Liberty for \"ff_125C_1v98\""},
      {"corners_bad_name.toml", "corner #1.name: \"tt/025C\" has a character"},
      {"corners_absent.toml", "corners_absent.toml: no such file"}};
  for (const auto& [file, expected] : cases) {
    std::string message = corners_failure(file);
    EXPECT_NE(message.find(expected), std::string::npos) << file << ": " << message;
    EXPECT_NE(message.find(file), std::string::npos) << file << ": " << message;
  }
}

TEST(SpecCorners, MessageNamesTheMissingLibertyPath) {
  ct::KitSettings kit = project_kit();
  std::string message = corners_failure("corners_bad_grid.toml");
  EXPECT_NE(message.find(kit.liberty_path("ff_125C_1v98") + " does not exist"), std::string::npos) << message;
}
