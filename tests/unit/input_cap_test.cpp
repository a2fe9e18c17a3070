// ---------------------------------------------------------------------------
// input_cap_test.cpp - pin state and the charge-over-swing check
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "logic/arcs.h"
#include "logic/function.h"
#include "logic/sequential_arcs.h"
#include "measure/input_cap.h"
#include "test_support.h"

namespace {

ct::PinCapacitanceRecord search(double rise_ratio, double fall_ratio) {
  ct::PinCapacitanceRecord record;
  record.pin = "A1";
  record.rise = {0.0040, 0.0040 * rise_ratio, 3.995, 4.005, 12};
  record.fall = {0.0030, 0.0030 * fall_ratio, 2.995, 3.005, 12};
  return record;
}

}  // namespace

TEST(InputCapCharge, JustInsideEachLimitPasses) {
  EXPECT_NO_THROW(ct::check_charge_agreement(search(1.0, 1.0)));
  EXPECT_NO_THROW(ct::check_charge_agreement(search(1.499, 0.667)));
  EXPECT_NO_THROW(ct::check_charge_agreement(search(0.667, 1.499)));
}

TEST(InputCapCharge, JustPastEitherLimitOnEitherEdgeFails) {
  ct::test::expect_error([] { ct::check_charge_agreement(search(1.501, 1.0)); }, "pin A1 rise");
  ct::test::expect_error([] { ct::check_charge_agreement(search(1.0, 1.501)); }, "pin A1 fall");
  ct::test::expect_error([] { ct::check_charge_agreement(search(0.666, 1.0)); }, "ratio of 0.666");
  ct::test::expect_error([] { ct::check_charge_agreement(search(1.0, 0.666)); }, "pin A1 fall");
  // A factor of 2 either way
  EXPECT_THROW(ct::check_charge_agreement(search(2.0, 1.0)), ct::Error);
  EXPECT_THROW(ct::check_charge_agreement(search(1.0, 0.5)), ct::Error);
}

TEST(InputCapState, FirstStateOfTheFirstGroupThePinDrives) {
  const auto groups = ct::enumerate_arcs("X", ct::Function("(A0&!S) | (A1&S)"), {"A0", "A1", "S"});
  EXPECT_EQ(ct::input_cap_state("S", groups).when(), "!A0&A1");
  EXPECT_EQ(ct::input_cap_state("A0", groups).when(), "!A1&!S");
  EXPECT_THROW(ct::input_cap_state("B", groups), ct::Error);
}

TEST(InputCapState, FlopPinsHoldTheClockLowAndStoreZero) {
  const ct::Function output("IQ"), next_state("(D&!SCE) | (SCD&SCE)");
  const auto groups =
      ct::enumerate_sequential_arcs("Q", output, {"CLK", &next_state, nullptr}, {"CLK", "D", "SCD", "SCE"});
  EXPECT_EQ(ct::input_cap_state("CLK", groups).when(), "!D&!SCD&!SCE");
  EXPECT_EQ(ct::input_cap_state("D", groups).when(), "!CLK&!SCD&!SCE");
  EXPECT_EQ(ct::input_cap_state("SCE", groups).when(), "!CLK&!D&!SCD");
  EXPECT_EQ(ct::input_cap_state("SCE", groups).output_pin, "Q");
  ct::test::expect_error([&] { ct::input_cap_state("DE", groups); }, "pin DE is no input of the flop");
}
