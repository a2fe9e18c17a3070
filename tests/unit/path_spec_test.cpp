// ---------------------------------------------------------------------------
// path_spec_test.cpp - control file of the timed paths
// ---------------------------------------------------------------------------
#include <string>

#include <gtest/gtest.h>

#include "core/types.h"
#include "paths/path_spec.h"
#include "test_support.h"

using ct::test::expect_error;

namespace {

const std::string path_delay =
    "[path_delay]\n"
    "edge_start_ns         = 0.2\n"
    "half_period_base_ns   = 2.0\n"
    "half_period_per_slew  = 2.0\n"
    "half_period_ns_per_pf = 40.0\n"
    "max_step_per_slew     = 0.02\n"
    "max_step_ps           = 2.0\n"
    "settle_pct_of_vdd     = 1.0\n"
    "max_window_doublings  = 3\n";

// One [[path]] named `name`, with `extra` keys after the case levels
std::string path_table(const std::string& name, const std::string& extra = "",
                       const std::string& case_levels = "{ hold_0 = 0, hold_1 = 1 }") {
  return "\n[[path]]\n"
         "name    = \"" + name + "\"\n"
         "verilog = \"chain.v\"\n"
         "from    = \"a\"\n"
         "to      = \"y\"\n"
         "case    = " + case_levels + "\n" +
         extra;
}

std::string wire_table(const std::string& net, const std::string& resistance_ohm = "250",
                       const std::string& segments = "4") {
  return "[[path.wire]]\n"
         "net            = \"" + net + "\"\n"
         "resistance_ohm = " + resistance_ohm + "\n"
         "capacitance_ff = 25\n"
         "segments       = " + segments + "\n";
}

const std::string spef_key = "spef    = \"chain.spef\"\n";

class PathSpec : public ct::test::FolderTest {
 protected:
  ct::PathSet read(const std::string& text) { return ct::read_path_set(write_text("paths.toml", text)); }

  void rejects(const std::string& text, const std::string& expected) {
    expect_error([&] { read(text); }, expected);
  }
};

}  // namespace

// ---------------------------------------------------------------------------
// Good files
// ---------------------------------------------------------------------------

TEST_F(PathSpec, ReadsCommittedPaths) {
  const ct::PathSet set = ct::read_path_set(CT_SOURCE_DIR "/tests/cases/paths/paths.toml");
  ASSERT_EQ(set.paths.size(), 5u);
  EXPECT_EQ(set.paths[0].name, "a21oi_chain4");
  EXPECT_DOUBLE_EQ(set.transient.half_period_base_ns, 2.0);
  EXPECT_EQ(set.transient.max_window_doublings, 3);

  const ct::PathSpec& wired = set.path("a21oi_wire");
  EXPECT_EQ(wired.verilog_path, "tests/cases/paths/a21oi_wire.v");
  EXPECT_EQ(wired.from_port, "a");
  EXPECT_EQ(wired.to_port, "y");
  EXPECT_EQ(wired.case_levels.size(), 2u);
  EXPECT_EQ(wired.spef_path, "tests/cases/paths/a21oi_wire.spef");
  ASSERT_EQ(wired.wires.size(), 1u);
  EXPECT_EQ(wired.wires[0].net, "n1");
  EXPECT_DOUBLE_EQ(wired.wires[0].resistance_ohm, 250);
  EXPECT_DOUBLE_EQ(wired.wires[0].capacitance_ff, 25);
  EXPECT_EQ(wired.wires[0].segments, 4);
  EXPECT_TRUE(set.path("mixed_chain").wires.empty());
  expect_error([&] { set.path("no_such_path"); }, "no path named no_such_path");
}

TEST_F(PathSpec, CaseLevelsInFileOrder) {
  const ct::PathSet set = read(path_delay + path_table("p", "", "{ hold_1 = 1, hold_0 = 0 }"));
  const std::vector<std::pair<std::string, bool>> expected = {{"hold_1", true}, {"hold_0", false}};
  EXPECT_EQ(set.paths[0].case_levels, expected);
}

TEST_F(PathSpec, SegmentsOneAndHundredPass) {
  for (const char* segments : {"1", "100"}) {
    const ct::PathSet set = read(path_delay + path_table("p", spef_key + wire_table("n1", "250", segments)));
    EXPECT_EQ(set.paths[0].wires[0].segments, std::stoi(segments));
  }
}

// ---------------------------------------------------------------------------
// Bad files
// ---------------------------------------------------------------------------

TEST_F(PathSpec, MissingFileFails) {
  expect_error([&] { ct::read_path_set((folder / "none.toml").string()); }, "none.toml: no such file");
}

TEST_F(PathSpec, GarbledTomlFails) {
  rejects(path_delay + path_table("p") + "[[path\n", "TOML parse error");
}

TEST_F(PathSpec, UnknownKeyFails) { rejects(path_delay + path_table("p", "form = \"a\"\n"), "form: unknown key"); }

TEST_F(PathSpec, CaseLevelTwoFails) {
  rejects(path_delay + path_table("p", "", "{ hold_0 = 0, hold_1 = 2 }"), "case level must be 0 or 1, got 2");
}

TEST_F(PathSpec, CaseLevelOnStartPortFails) {
  rejects(path_delay + path_table("p", "", "{ a = 1, hold_0 = 0 }"),
          "path #1.case.a: the path's own start or end port");
}

TEST_F(PathSpec, WireWithoutSpefFails) {
  rejects(path_delay + path_table("p", wire_table("n1")), "a path with wires needs its SPEF file");
}

TEST_F(PathSpec, SpefWithoutWireFails) {
  rejects(path_delay + path_table("p", spef_key), "a SPEF file on a path with no wire");
}

TEST_F(PathSpec, RepeatedPathNameFails) {
  rejects(path_delay + path_table("p") + path_table("p"), "path p is given twice");
}

TEST_F(PathSpec, TwoWiresOnOneNetFails) {
  rejects(path_delay + path_table("p", spef_key + wire_table("n1") + wire_table("n1")), "net n1 carries two wires");
}

TEST_F(PathSpec, SegmentsZeroAndHundredOneFail) {
  for (const char* segments : {"0", "101"})
    rejects(path_delay + path_table("p", spef_key + wire_table("n1", "250", segments)),
            std::string("from 1 to 100, got ") + segments);
}

TEST_F(PathSpec, ZeroResistanceFails) {
  rejects(path_delay + path_table("p", spef_key + wire_table("n1", "0")), "resistance_ohm: must be above 0, got 0");
}

TEST_F(PathSpec, NoPathFails) { rejects(path_delay, "paths.toml: path: missing key"); }

TEST_F(PathSpec, NoPathDelayFails) { rejects(path_table("p"), "paths.toml: path_delay: missing key"); }
