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

// One [[path]] launched by a flop; `keys` follow the name and verilog
std::string flop_table(const std::string& keys, const std::string& case_levels = "{ hold_0 = 0, hold_1 = 1 }") {
  return "\n[[path]]\n"
         "name    = \"f\"\n"
         "verilog = \"flop.v\"\n" +
         keys + "case    = " + case_levels + "\n";
}

const std::string clock_keys = "launch = \"clock\"\nfrom = \"clk\"\ndata = \"d\"\nto = \"u5/D\"\n";
const std::string clear_keys =
    "launch = \"clear\"\nfrom = \"reset_b\"\nclock = \"clk\"\ndata = \"d\"\nto = \"u5/D\"\n";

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
  ASSERT_EQ(set.paths.size(), 7u);
  EXPECT_EQ(set.paths[0].name, "a21oi_chain4");
  EXPECT_EQ(set.paths[0].launch, ct::PathLaunch::port);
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

  const ct::PathSpec& clocked = set.path("dfrtp_a21oi_dfrtp");
  EXPECT_EQ(clocked.launch, ct::PathLaunch::clock);
  EXPECT_EQ(clocked.from_port, "clk");
  EXPECT_EQ(clocked.clock_port, "clk");
  EXPECT_EQ(clocked.data_port, "d");
  EXPECT_EQ(clocked.to_port, "u5/D");
  const ct::PathSpec& cleared = set.path("dfrtp_clear_a21oi_dfrtp");
  EXPECT_EQ(cleared.launch, ct::PathLaunch::clear);
  EXPECT_EQ(cleared.from_port, "reset_b");
  EXPECT_EQ(cleared.clock_port, "clk");
  EXPECT_EQ(cleared.data_port, "d");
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

// ---------------------------------------------------------------------------
// Paths launched by a flop
// ---------------------------------------------------------------------------

TEST_F(PathSpec, ClockLaunchIsClockedAtItsStart) {
  const ct::PathSpec spec = read(path_delay + flop_table(clock_keys, "{ reset_b = 1, hold_0 = 0 }")).paths[0];
  EXPECT_EQ(spec.launch, ct::PathLaunch::clock);
  EXPECT_TRUE(spec.launched_by_flop());
  EXPECT_EQ(spec.clock_port, "clk");
  EXPECT_EQ(spec.data_port, "d");
  EXPECT_EQ(spec.to_port, "u5/D");
  EXPECT_EQ(spec.case_levels.size(), 2u);
}

TEST_F(PathSpec, ClearLaunchNamesItsClock) {
  const ct::PathSpec spec = read(path_delay + flop_table(clear_keys)).paths[0];
  EXPECT_EQ(spec.launch, ct::PathLaunch::clear);
  EXPECT_EQ(spec.from_port, "reset_b");
  EXPECT_EQ(spec.clock_port, "clk");
  EXPECT_EQ(spec.data_port, "d");
}

TEST_F(PathSpec, PathWithoutLaunchIsLaunchedAtItsPort) {
  const ct::PathSpec spec = read(path_delay + path_table("p")).paths[0];
  EXPECT_EQ(spec.launch, ct::PathLaunch::port);
  EXPECT_FALSE(spec.launched_by_flop());
  EXPECT_TRUE(spec.data_port.empty());
  EXPECT_TRUE(spec.clock_port.empty());
}

TEST_F(PathSpec, GarbledLaunchFails) {
  rejects(path_delay + flop_table("launch = \"reset\"\nfrom = \"clk\"\ndata = \"d\"\nto = \"u5/D\"\n"),
          "path #1.launch: must be \"clock\" or \"clear\", got \"reset\"");
  rejects(path_delay + flop_table("launch = 1\nfrom = \"clk\"\ndata = \"d\"\nto = \"u5/D\"\n"), "path #1.launch");
  rejects(path_delay + flop_table("launch = \"\"\nfrom = \"clk\"\ndata = \"d\"\nto = \"u5/D\"\n"),
          "got \"\"");
}

TEST_F(PathSpec, FlopLaunchWithoutDataFails) {
  rejects(path_delay + flop_table("launch = \"clock\"\nfrom = \"clk\"\nto = \"u5/D\"\n"),
          "path #1.data: a path launched by a flop names the flop's data port");
}

TEST_F(PathSpec, EmptyOrGarbledDataFails) {
  rejects(path_delay + flop_table("launch = \"clock\"\nfrom = \"clk\"\ndata = \"\"\nto = \"u5/D\"\n"),
          "path #1.data: empty port name");
  rejects(path_delay + flop_table("launch = \"clock\"\nfrom = \"clk\"\ndata = 0\nto = \"u5/D\"\n"), "path #1.data");
  rejects(path_delay + flop_table("launch = \"clock\"\nfrom = \"clk\"\ndata = \"clk\"\nto = \"u5/D\"\n"),
          "port clk is already the from or clock port");
}

TEST_F(PathSpec, ClockKeyOnClockLaunchFails) {
  rejects(path_delay + flop_table(clock_keys + "clock = \"clk\"\n"),
          "path #1.clock: a path launched by the clock is clocked at its from port");
}

TEST_F(PathSpec, ClearLaunchWithoutClockFails) {
  rejects(path_delay + flop_table("launch = \"clear\"\nfrom = \"reset_b\"\ndata = \"d\"\nto = \"u5/D\"\n"),
          "path #1.clock: a path launched by the clear names the port that clocks the store");
}

TEST_F(PathSpec, ClearPortAsClockFails) {
  rejects(path_delay +
              flop_table("launch = \"clear\"\nfrom = \"reset_b\"\nclock = \"reset_b\"\ndata = \"d\"\nto = \"u5/D\"\n"),
          "the clear port reset_b cannot also be the clock");
}

TEST_F(PathSpec, FlopLaunchEndingAtPortFails) {
  for (const char* end : {"y", "u5/", "/D", "u5/D/x"})
    rejects(path_delay + flop_table("launch = \"clock\"\nfrom = \"clk\"\ndata = \"d\"\nto = \"" + std::string(end) +
                                    "\"\n"),
            std::string("a path launched by a flop ends at a flop's data pin (INSTANCE/PIN), got ") + end);
}

TEST_F(PathSpec, InstancePinWithoutLaunchFails) {
  rejects(path_delay + flop_table("from = \"a\"\nto = \"u5/D\"\n"),
          "path #1.to: only a path launched by a flop ends at an instance pin, got u5/D");
}

TEST_F(PathSpec, DataOrClockWithoutLaunchFails) {
  rejects(path_delay + path_table("p", "data = \"d\"\n"), "path #1.data: only a path with a launch names");
  rejects(path_delay + path_table("p", "clock = \"clk\"\n"), "path #1.clock: only a path with a launch names");
}

TEST_F(PathSpec, CaseLevelOnDataOrClockPortFails) {
  rejects(path_delay + flop_table(clock_keys, "{ d = 0, hold_0 = 0 }"),
          "path #1.case.d: the deck drives the launching flop's data and clock ports");
  rejects(path_delay + flop_table(clear_keys, "{ clk = 0, hold_0 = 0 }"),
          "path #1.case.clk: the deck drives the launching flop's data and clock ports");
}

TEST_F(PathSpec, InstancePinAsStartFails) {
  rejects(path_delay + flop_table("launch = \"clock\"\nfrom = \"u1/CLK\"\ndata = \"d\"\nto = \"u5/D\"\n"),
          "path #1.from: a path starts at a port, got u1/CLK");
}
