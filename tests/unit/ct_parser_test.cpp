// ---------------------------------------------------------------------------
// ct_parser_test.cpp - CT line parser cases
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "core/types.h"
#include "spice/ct_parser.h"

using namespace ct;

namespace {

const std::vector<std::string> keys = {"slew_ns", "load_pf", "cell_fall_ns"};

const char* const good_output =
    "Note: Compatibility modes selected: hs a\n"
    "on_rise_delay       =  2.812648e-11 targ=  2.724039e-10\n"
    "CT slew_ns=0.01 load_pf=0.0005 cell_fall_ns=0.010558 step_ps=0.333333\n"
    "CT slew_ns=0.01 load_pf=0.0031763 cell_fall_ns=-8.28881E-03\n"
    "Note: Simulation executed from .control section\n";

}  // namespace

TEST(CtParser, GoodLines) {
  const auto records = parse_ct_lines(good_output, keys, 2);
  ASSERT_EQ(records.size(), 2u);
  EXPECT_DOUBLE_EQ(records[0].at("cell_fall_ns"), 0.010558);
  EXPECT_DOUBLE_EQ(records[0].at("step_ps"), 0.333333);
  EXPECT_DOUBLE_EQ(records[1].at("load_pf"), 0.0031763);
  EXPECT_DOUBLE_EQ(records[1].at("cell_fall_ns"), -8.28881e-3);
}

TEST(CtParser, KeepsOnlyCtLines) {
  EXPECT_EQ(ct_lines(good_output),
            "CT slew_ns=0.01 load_pf=0.0005 cell_fall_ns=0.010558 step_ps=0.333333\n"
            "CT slew_ns=0.01 load_pf=0.0031763 cell_fall_ns=-8.28881E-03\n");
}

TEST(CtParser, GarbledLineFails) {
  EXPECT_THROW(parse_ct_lines("CT slew_ns=0.01 load_pf 0.0005 cell_fall_ns=0.01\n", keys, 1), Error);
  EXPECT_THROW(parse_ct_lines("CT slew_ns=0.01 load_pf=0.0005x cell_fall_ns=0.01\n", keys, 1), Error);
  EXPECT_THROW(parse_ct_lines("CT =0.01 slew_ns=0.01 load_pf=0.0005 cell_fall_ns=0.01\n", keys, 1), Error);
}

TEST(CtParser, TruncatedLineFails) {
  EXPECT_THROW(parse_ct_lines("CT slew_ns=0.01 load_pf=0.0005 cell_fall_ns=\n", keys, 1), Error);
  EXPECT_THROW(parse_ct_lines("CT slew_ns=0.01 load_pf=0.0005 cell_fa", keys, 1), Error);
  EXPECT_THROW(parse_ct_lines("CT\n", keys, 1), Error);
}

TEST(CtParser, NanAndInfFail) {
  EXPECT_THROW(parse_ct_lines("CT slew_ns=0.01 load_pf=0.0005 cell_fall_ns=nan\n", keys, 1), Error);
  EXPECT_THROW(parse_ct_lines("CT slew_ns=0.01 load_pf=0.0005 cell_fall_ns=-NaN\n", keys, 1), Error);
  EXPECT_THROW(parse_ct_lines("CT slew_ns=0.01 load_pf=0.0005 cell_fall_ns=inf\n", keys, 1), Error);
  EXPECT_THROW(parse_ct_lines("CT slew_ns=0.01 load_pf=0.0005 cell_fall_ns=1e999\n", keys, 1), Error);
}

TEST(CtParser, DuplicatedKeyFails) {
  EXPECT_THROW(parse_ct_lines("CT slew_ns=0.01 load_pf=0.0005 cell_fall_ns=0.01 load_pf=0.0005\n", keys, 1), Error);
}

TEST(CtParser, MissingKeyFails) {
  EXPECT_THROW(parse_ct_lines("CT slew_ns=0.01 load_pf=0.0005\n", keys, 1), Error);
}

TEST(CtParser, LineCountMustMatch) {
  EXPECT_THROW(parse_ct_lines(good_output, keys, 3), Error);  // a missing line
  EXPECT_THROW(parse_ct_lines(good_output, keys, 1), Error);  // one line too many
  EXPECT_THROW(parse_ct_lines("", keys, 1), Error);           // no output at all
  EXPECT_NO_THROW(parse_ct_lines("", keys, 0));
}

// A search deck's reader counts its own lines; every other check still holds
TEST(CtParser, AnyLineCountLeavesOnlyTheCount) {
  EXPECT_EQ(parse_ct_lines(good_output, keys, kAnyLineCount).size(), 2u);
  EXPECT_TRUE(parse_ct_lines("", keys, kAnyLineCount).empty());
  EXPECT_THROW(parse_ct_lines("CT slew_ns=0.01 load_pf=0.0005\n", keys, kAnyLineCount), Error);
  EXPECT_THROW(parse_ct_lines("CT slew_ns=0.01 load_pf=x\n", {}, kAnyLineCount), Error);
}
