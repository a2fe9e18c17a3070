// ---------------------------------------------------------------------------
// netlist_area_test.cpp - tests of the .mag and LEF size readers
// ---------------------------------------------------------------------------
#include <cstdlib>
#include <fstream>
#include <string>

#include <gtest/gtest.h>

#include "core/types.h"
#include "netlist/area.h"
#include "test_support.h"

using ct::test::expect_error;

namespace {

std::string case_path(const std::string& name) {
  return std::string(CT_SOURCE_DIR) + "/tests/cases/netlist/" + name;
}

std::string library_path() {
  const char* root = std::getenv("PDK_ROOT");
  return root == nullptr ? "" : std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/";
}

}  // namespace

// Kit cell a21oi_2
TEST(NetlistArea, A21oi2MagAgreesWithLef) {
  ASSERT_FALSE(library_path().empty()) << "PDK_ROOT is not set";
  const ct::CellSize mag = ct::read_mag_size(library_path() + "mag/sky130_fd_sc_hd__a21oi_2.mag");
  const ct::CellSize lef =
      ct::read_lef_size(library_path() + "lef/sky130_fd_sc_hd.lef", "sky130_fd_sc_hd__a21oi_2");
  // The two readers
  EXPECT_NEAR(mag.width_um, lef.width_um, 1e-9);
  EXPECT_NEAR(mag.height_um, lef.height_um, 1e-9);
  EXPECT_NEAR(mag.area_um2(), lef.area_um2(), 1e-6);
  // The numbers
  EXPECT_NEAR(lef.width_um, 3.22, 1e-9);
  EXPECT_NEAR(lef.height_um, 2.72, 1e-9);
  EXPECT_NEAR(mag.area_um2(), 8.7584, 1e-6);
}

TEST(NetlistArea, MissionCellsMagAgreesWithLef) {
  ASSERT_FALSE(library_path().empty()) << "PDK_ROOT is not set";
  std::ifstream list(std::string(CT_SOURCE_DIR) + "/cells.list");
  ASSERT_TRUE(list) << "cannot read cells.list";
  std::string cell;
  int cells = 0;
  while (list >> cell) {
    const ct::CellSize mag = ct::read_mag_size(library_path() + "mag/" + cell + ".mag");
    const ct::CellSize lef = ct::read_lef_size(library_path() + "lef/sky130_fd_sc_hd.lef", cell);
    EXPECT_NEAR(mag.area_um2(), lef.area_um2(), 1e-6) << cell;
    ++cells;
  }
  EXPECT_EQ(cells, 6);
}

// Made-up cell
TEST(NetlistArea, MagScaleApplied) {
  const ct::CellSize half = ct::read_mag_size(case_path("ct_inv.mag"));  // magscale 1 2
  EXPECT_NEAR(half.width_um, 1.38, 1e-9);
  EXPECT_NEAR(half.height_um, 2.72, 1e-9);
  const ct::CellSize whole = ct::read_mag_size(case_path("no_magscale.mag"));  // Magic's 1 1
  EXPECT_NEAR(whole.width_um, 1.38, 1e-9);
  EXPECT_NEAR(whole.height_um, 2.72, 1e-9);
}

TEST(NetlistArea, LefPassesOverOtherMacro) {
  const ct::CellSize size = ct::read_lef_size(case_path("ct_kit.lef"), "ct_inv");
  EXPECT_NEAR(size.width_um, 1.38, 1e-12);
  EXPECT_NEAR(size.height_um, 2.72, 1e-12);
}

// Mag failures
TEST(NetlistArea, MagWithoutFixedBboxFails) {
  expect_error([] { ct::read_mag_size(case_path("no_bbox.mag")); }, "no FIXED_BBOX");
}

TEST(NetlistArea, MagOfUnknownTechFails) {
  expect_error([] { ct::read_mag_size(case_path("nokit.mag")); }, "unknown Magic tech 'nokit'");
}

TEST(NetlistArea, GarbledMagFails) {
  expect_error([] { ct::read_mag_size(case_path("garbled.mag")); },
               "garbled.mag:11: garbled FIXED_BBOX line");
  expect_error([] { ct::read_mag_size(case_path("ct_kit.lef")); }, "not a Magic layout");
  expect_error(
      [] { ct::parse_mag_size("magic\ntech sky130A\nstring FIXED_BBOX 0 0 2x6 544\n<< end >>\n", "t"); },
      "'2x6' is not a whole number");
  expect_error(
      [] { ct::parse_mag_size("magic\ntech sky130A\nstring FIXED_BBOX 0 0 0 544\n<< end >>\n", "t"); },
      "FIXED_BBOX has no extent");
  expect_error([] { ct::parse_mag_size("magic\ntech sky130A\nmagscale 1 0\n<< end >>\n", "t"); },
               "magscale must be positive");
}

TEST(NetlistArea, TruncatedMagFails) {
  expect_error([] { ct::read_mag_size(case_path("truncated.mag")); }, "truncated Magic layout");
  expect_error([] { ct::parse_mag_size("", "t"); }, "empty Magic layout");
}

TEST(NetlistArea, MissingMagFails) {
  expect_error([] { ct::read_mag_size(case_path("absent.mag")); }, "cannot read Magic layout");
}

// LEF failures
TEST(NetlistArea, GarbledLefFails) {
  expect_error([] { ct::read_lef_size(case_path("garbled.lef"), "ct_inv"); },
               "garbled.lef:11: garbled SIZE line");
  expect_error(
      [] { ct::parse_lef_size("MACRO c\n SIZE 1,38 BY 2.72 ;\nEND c\n", "c", "t"); },
      "'1,38' is not a number");
}

TEST(NetlistArea, TruncatedLefFails) {
  expect_error([] { ct::read_lef_size(case_path("truncated.lef"), "ct_inv"); },
               "truncated MACRO ct_inv (line 7): no END ct_inv");
  expect_error(
      [] { ct::parse_lef_size("MACRO c\n SIZE 1 BY 2 ;\nMACRO d\nEND d\n", "c", "t"); },
      "t:3: truncated MACRO c");
}

TEST(NetlistArea, LefMacroWithoutSizeFails) {
  expect_error([] { ct::read_lef_size(case_path("no_size.lef"), "ct_inv"); },
               "MACRO ct_inv has no SIZE");
}

TEST(NetlistArea, MissingMacroFails) {
  expect_error([] { ct::read_lef_size(case_path("ct_kit.lef"), "ct_absent"); },
               "no MACRO ct_absent");
  expect_error([] { ct::read_lef_size(case_path("absent.lef"), "ct_inv"); },
               "cannot read LEF file");
}
