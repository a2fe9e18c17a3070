// ---------------------------------------------------------------------------
// bilinear_test.cpp - table lookup off the grid
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "fit/bilinear.h"

namespace {

// 3 x 3, every entry different, values v(i, j) = 1 + 10 i + 100 j + i j
ct::Table2D table_3x3() {
  ct::Table2D table{{0.01, 0.1, 1.0}, {0.001, 0.01, 0.1}, {}};
  for (int row = 0; row < 3; ++row)
    for (int column = 0; column < 3; ++column) table.values.push_back(1 + 10 * row + 100 * column + row * column);
  return table;
}

}  // namespace

TEST(Bilinear, OnGridGivesTheEntry) {
  const ct::Table2D table = table_3x3();
  EXPECT_DOUBLE_EQ(ct::bilinear_ns(table, 0.1, 0.01), table.at(1, 1));
  EXPECT_DOUBLE_EQ(ct::bilinear_ns(table, 1.0, 0.1), table.at(2, 2));
}

TEST(Bilinear, OffGridInBothAxesFirstInterval) {
  // Hand calculation: x = (0.04 - 0.01) / 0.09 = 1/3, y = (0.004 - 0.001) / 0.009 = 1/3
  // corners 1, 11 (row 1), 101 (column 1), 112: (4/9) 1 + (2/9) 11 + (2/9) 101 + (1/9) 112 = 340/9
  EXPECT_NEAR(ct::bilinear_ns(table_3x3(), 0.04, 0.004), 340.0 / 9.0, 1e-9);
}

TEST(Bilinear, OffGridInBothAxesLastInterval) {
  // x = (0.7 - 0.1) / 0.9 = 2/3, y = (0.055 - 0.01) / 0.09 = 1/2
  // corners 112 (1,1), 123 (2,1), 213 (1,2), 225 (2,2):
  // (1/6) 112 + (1/3) 123 + (1/6) 213 + (1/3) 225 = 170.1667
  EXPECT_NEAR(ct::bilinear_ns(table_3x3(), 0.7, 0.055), 170.166666667, 1e-8);
}

TEST(Bilinear, SwappedAxesGiveAnotherValue) {
  // A lookup with slew and load exchanged must not give the same answer
  const ct::Table2D table = table_3x3();
  EXPECT_GT(std::abs(ct::bilinear_ns(table, 0.04, 0.004) - ct::bilinear_ns(table, 0.004, 0.04)), 1.0);
}

TEST(Bilinear, BeyondTheLastEntryExtendsTheLastInterval) {
  // x = (1.9 - 0.1) / 0.9 = 2 along row 1..2 at column 0: 11 + 2 (21 - 11) = 31
  EXPECT_NEAR(ct::bilinear_ns(table_3x3(), 1.9, 0.001), 31.0, 1e-9);
}

TEST(Bilinear, ShortOrGarbledTableFails) {
  ct::Table2D table = table_3x3();
  table.values.pop_back();
  EXPECT_THROW(ct::bilinear_ns(table, 0.1, 0.01), ct::Error);
  ct::Table2D single{{0.1}, {0.01, 0.1}, {1, 2}};
  EXPECT_THROW(ct::bilinear_ns(single, 0.1, 0.01), ct::Error);
  ct::Table2D unordered = table_3x3();
  std::swap(unordered.index_1[0], unordered.index_1[1]);
  EXPECT_THROW(ct::bilinear_ns(unordered, 0.1, 0.01), ct::Error);
}
