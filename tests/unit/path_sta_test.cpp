// ---------------------------------------------------------------------------
// path_sta_test.cpp - OpenSTA arrivals along a timed path
// ---------------------------------------------------------------------------
#include <cmath>
#include <map>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "core/types.h"
#include "liberty/kit_reader.h"
#include "liberty/merge.h"
#include "liberty/printer.h"
#include "liberty/writer.h"
#include "paths/path_estimate.h"
#include "paths/path_sta.h"
#include "paths/timed_path.h"
#include "paths/verilog_reader.h"
#include "test_support.h"

using ct::Edge;
using ct::test::expect_error;

namespace {

// Made-up tables on a 3 x 3 grid, with rise and fall far more than 1% apart
ct::Table2D made_up_table(double intrinsic_ns, double per_slew, double ns_per_pf, double scale) {
  ct::Table2D table{{0.05, 0.2, 0.8}, {0.002, 0.01, 0.05}, {}};
  for (double slew_ns : table.index_1)
    for (double load_pf : table.index_2)
      table.values.push_back(scale * (intrinsic_ns + per_slew * slew_ns + ns_per_pf * load_pf +
                                      2.0 * slew_ns * load_pf));
  return table;
}

ct::TimingGroup made_up_group(const std::string& related_pin, const std::string& when, double scale) {
  ct::TimingGroup group;
  group.related_pin = related_pin;
  group.timing_sense = ct::TimingSense::negative_unate;
  group.when = when;
  group.sdf_cond = when.empty() ? "" : when + " == 1'b1";
  group.tables["cell_rise"] = made_up_table(0.030, 0.25, 6.0, scale);
  group.tables["cell_fall"] = made_up_table(0.018, 0.12, 3.5, scale);
  group.tables["rise_transition"] = made_up_table(0.020, 0.30, 9.0, scale);
  group.tables["fall_transition"] = made_up_table(0.012, 0.18, 5.0, scale);
  return group;
}

// Y = !(A&B), each group's tables scaled by its own factor. With the
// unconditional group slower, the transition passed on comes from the group
// that the case levels disable.
ct::CellModel made_up_nand2(double unconditional_scale, double conditional_scale) {
  ct::CellModel cell;
  cell.name = "test_nand2";
  cell.area_um2 = 3.75;
  cell.pg_pins = {{"VGND", "primary_ground", "VGND"}, {"VPWR", "primary_power", "VPWR"}};
  const std::vector<std::pair<const char*, double>> inputs = {{"A", 0.0020}, {"B", 0.0026}};
  for (const auto& [name, rise_capacitance_pf] : inputs) {
    ct::PinModel pin;
    pin.name = name;
    pin.direction = "input";
    pin.max_transition_ns = 0.8;
    pin.rise_capacitance_pf = rise_capacitance_pf;
    pin.fall_capacitance_pf = rise_capacitance_pf * 0.8;
    pin.capacitance_pf = rise_capacitance_pf * 0.9;
    cell.pins.push_back(pin);
  }
  ct::PinModel output;
  output.name = "Y";
  output.direction = "output";
  output.function = "!(A&B)";
  output.max_transition_ns = 0.8;
  output.max_capacitance_pf = 0.05;
  output.timing = {made_up_group("A", "", unconditional_scale), made_up_group("A", "B", conditional_scale),
                   made_up_group("B", "", unconditional_scale), made_up_group("B", "A", conditional_scale)};
  cell.pins.push_back(output);
  return cell;
}

const std::string nand3_text =
    "module nand3 (a, hold_1, y);\n"
    "  input a;\n"
    "  input hold_1;\n"
    "  output y;\n"
    "  wire n1, n2;\n"
    "  test_nand2 u1 (.A(a),      .B(hold_1), .Y(n1));\n"
    "  test_nand2 u2 (.A(hold_1), .B(n1),     .Y(n2));\n"
    "  test_nand2 u3 (.A(n2),     .B(hold_1), .Y(y));\n"
    "endmodule\n";

// What sta/paths.tcl prints for nand3 at one slew and load. Input rise: u1/Y
// falls, u2/Y rises, u3/Y falls.
const std::string good_output =
    "CTSTA arc instance=u1 from=A to=Y type=combinational condition=B\n"
    "CTSTA arc instance=u2 from=B to=Y type=combinational condition=A\n"
    "CTSTA arc instance=u3 from=A to=Y type=combinational condition=B\n"
    "CTSTA point slew_ns=0.1 load_pf=0.01 pin=u1/Y arrival_rise_ns=0.070000 arrival_fall_ns=0.050000 "
    "slew_rise_ns=0.060000 slew_fall_ns=0.040000\n"
    "CTSTA point slew_ns=0.1 load_pf=0.01 pin=u2/Y arrival_rise_ns=0.120000 arrival_fall_ns=0.110000 "
    "slew_rise_ns=0.060000 slew_fall_ns=0.040000\n"
    "CTSTA point slew_ns=0.1 load_pf=0.01 pin=u3/Y arrival_rise_ns=0.190000 arrival_fall_ns=0.160000 "
    "slew_rise_ns=0.090000 slew_fall_ns=0.070000\n"
    "CTSTA path slew_ns=0.1 load_pf=0.01 input_edge=rise arrival_ns=0.160000\n"
    "CTSTA path slew_ns=0.1 load_pf=0.01 input_edge=fall arrival_ns=0.190000\n";

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  const std::size_t at = text.find(from);
  if (at == std::string::npos) throw ct::Error("no \"" + from + "\" to replace");
  return text.replace(at, from.size(), to);
}

void parse_rejects(const std::string& output, const std::string& expected) {
  expect_error([&] { ct::parse_sta_arrivals(output, "sta.log"); }, expected);
}

// The made-up library written by the project's writer and read back, and
// the nand3 path through it
class PathSta : public ct::test::FolderTest {
 protected:
  void SetUp() override {
    FolderTest::SetUp();
    liberty_path = (folder / "nand2.lib").string();
    ct::Corner corner{"tt_025C_1v80", "tt", 1.8, 25.0, "", ""};
    ct::write_cell_liberty(liberty_path, "ct_paths_sta", "command: path_sta_test", ct::test::made_up_header(),
                           corner, made_up_nand2(unconditional_scale, conditional_scale));
    const ct::KitLiberty liberty(liberty_path, ct::LibertyOrigin::written);
    library.emplace("test_nand2", liberty.cell("test_nand2"));

    ct::PathSpec spec;
    spec.name = "nand3";
    spec.verilog_path = write_text("nand3.v", nand3_text);
    spec.from_port = "a";
    spec.to_port = "y";
    spec.case_levels = {{"hold_1", true}};
    path = ct::build_timed_path(spec, ct::read_structural_verilog(spec.verilog_path), library);
  }

  void check_rejects(const std::string& output, const std::string& expected) {
    expect_error([&] { check(output); }, expected);
  }

  void check(const std::string& output) {
    ct::check_sta_arrivals(ct::parse_sta_arrivals(output, "sta.log"), path, {0.1}, {0.01}, "sta.log");
  }

  ct::StaArrivals run_sta(const std::string& sta_command = "sta") {
    return ct::run_sta_arrivals(path, liberty_path, "", slews_ns, loads_pf, (folder / "run").string(), sta_command,
                                CT_SOURCE_DIR "/sta/paths.tcl");
  }

  // Own lookups against OpenSTA at every slew, load and input edge
  void expect_own_lookups_match_sta() {
    const ct::StaArrivals arrivals = run_sta();
    for (double slew_ns : slews_ns)
      for (double load_pf : loads_pf)
        for (Edge input_edge : {Edge::rise, Edge::fall}) {
          const double sta_ns = ct::sta_arrival_ns(arrivals, path, path.points.back(), input_edge, slew_ns, load_pf);
          const double own_ns = ct::estimate_path(path, library, input_edge, slew_ns, load_pf).arrival_ns;
          EXPECT_NEAR(own_ns, sta_ns, 1e-5) << ct::edge_name(input_edge) << " slew " << slew_ns << " load " << load_pf;
        }
  }

  double unconditional_scale = 1.1;
  double conditional_scale = 1.0;
  std::string liberty_path;
  std::map<std::string, ct::KitCell> library;
  ct::TimedPath path;
  const std::vector<double> slews_ns = {0.1, 0.6};    // both off the grid
  const std::vector<double> loads_pf = {0.005, 0.03};
};

class PathEstimateWithSta : public PathSta {};

// The conditional group 10% slower than the unconditional one
class PathEstimateConditionalSlower : public PathSta {
 protected:
  void SetUp() override {
    unconditional_scale = 1.0;
    conditional_scale = 1.1;
    PathSta::SetUp();
  }
};

}  // namespace

// ---------------------------------------------------------------------------
// Reading sta's lines
// ---------------------------------------------------------------------------

TEST(PathStaParse, ReadsGoodOutput) {
  const ct::StaArrivals arrivals = ct::parse_sta_arrivals(good_output, "sta.log");
  ASSERT_EQ(arrivals.arcs.size(), 3u);
  EXPECT_EQ(arrivals.arcs[1].instance, "u2");
  EXPECT_EQ(arrivals.arcs[1].from_pin, "B");
  EXPECT_EQ(arrivals.arcs[1].to_pin, "Y");
  EXPECT_EQ(arrivals.arcs[1].type, "combinational");
  EXPECT_EQ(arrivals.arcs[1].condition, "A");
  ASSERT_EQ(arrivals.points.size(), 3u);
  EXPECT_EQ(arrivals.points[2].pin, "u3/Y");
  EXPECT_DOUBLE_EQ(arrivals.points[2].slew_ns, 0.1);
  EXPECT_DOUBLE_EQ(arrivals.points[2].load_pf, 0.01);
  EXPECT_DOUBLE_EQ(arrivals.points[2].arrival_rise_ns, 0.19);
  EXPECT_DOUBLE_EQ(arrivals.points[2].arrival_fall_ns, 0.16);
  EXPECT_DOUBLE_EQ(arrivals.points[2].slew_rise_ns, 0.09);
  EXPECT_DOUBLE_EQ(arrivals.points[2].slew_fall_ns, 0.07);
  ASSERT_EQ(arrivals.ends.size(), 2u);
  EXPECT_EQ(arrivals.ends[1].input_edge, Edge::fall);
  EXPECT_DOUBLE_EQ(arrivals.ends[1].arrival_ns, 0.19);
}

TEST(PathStaParse, WarningLineFails) {
  parse_rejects("Warning: nand2.lib line 12, unknown attribute\n" + good_output, "sta.log:1: sta printed");
}

TEST(PathStaParse, OtherLineFails) {
  parse_rejects(good_output + "CT slew_ns=0.1 load_pf=0.01\n", "sta.log:9: sta printed");
}

TEST(PathStaParse, UnknownKindFails) {
  parse_rejects(replaced(good_output, "CTSTA arc", "CTSTA edge"), "sta.log:1: unknown CTSTA line");
}

TEST(PathStaParse, MissingFieldFails) {
  parse_rejects(replaced(good_output, " slew_fall_ns=0.070000", ""), "sta.log:6: expected exactly the fields");
}

TEST(PathStaParse, ExtraFieldFails) {
  parse_rejects(replaced(good_output, "arrival_ns=0.190000", "arrival_ns=0.190000 unit=ns"),
                "sta.log:8: expected exactly the fields");
}

TEST(PathStaParse, InfiniteNumberFails) {
  parse_rejects(replaced(good_output, "arrival_ns=0.190000", "arrival_ns=INF"),
                "sta.log:8: arrival_ns=INF is not a number");
}

TEST(PathStaParse, GarbledNumberFails) {
  parse_rejects(replaced(good_output, "arrival_fall_ns=0.050000", "arrival_fall_ns=0.05.0"),
                "sta.log:4: arrival_fall_ns=0.05.0 is not a number");
}

TEST(PathStaParse, EmptyOutputFails) { parse_rejects("", "sta.log: sta printed nothing"); }

TEST(PathStaParse, ConditionInStaForm) {
  EXPECT_EQ(ct::sta_condition("A1&!A2"), "A1*!A2");
  EXPECT_EQ(ct::sta_condition("A1 & !A2"), "A1*!A2");
  EXPECT_EQ(ct::sta_condition(""), "-");
}

// ---------------------------------------------------------------------------
// Checking them against the path
// ---------------------------------------------------------------------------

TEST_F(PathSta, GoodOutputPasses) {
  const ct::StaArrivals arrivals = ct::parse_sta_arrivals(good_output, "sta.log");
  EXPECT_NO_THROW(check(good_output));
  EXPECT_DOUBLE_EQ(ct::sta_arrival_ns(arrivals, path, path.points[1], Edge::rise, 0.1, 0.01), 0.12);
  EXPECT_DOUBLE_EQ(ct::sta_arrival_ns(arrivals, path, path.points[1], Edge::fall, 0.1, 0.01), 0.11);
}

TEST_F(PathSta, TwoEnabledArcsFail) {
  check_rejects(good_output + "CTSTA arc instance=u2 from=B to=Y type=combinational condition=-\n",
                "sta leaves 2 arcs of u2 B -> Y enabled, not one");
}

TEST_F(PathSta, OtherConditionFails) {
  check_rejects(replaced(good_output, "from=B to=Y type=combinational condition=A",
                         "from=B to=Y type=combinational condition=-"),
                "sta takes the combinational arc \"-\" of u2 B -> Y, the case levels select \"A\"");
}

TEST_F(PathSta, MissingPointLineFails) {
  const std::string u2_line = good_output.substr(good_output.find("CTSTA point slew_ns=0.1 load_pf=0.01 pin=u2/Y"));
  check_rejects(replaced(good_output, u2_line.substr(0, u2_line.find('\n') + 1), ""),
                "2 point lines where 3 were due");
}

TEST_F(PathSta, MissingPathLineFails) {
  check_rejects(replaced(good_output, "CTSTA path slew_ns=0.1 load_pf=0.01 input_edge=fall arrival_ns=0.190000\n",
                         ""),
                "1 path lines where 2 were due");
}

TEST_F(PathSta, SwappedEdgeFails) {
  std::string swapped = replaced(good_output, "rise arrival_ns=0.160000", "rise arrival_ns=0.190000");
  swapped = replaced(swapped, "fall arrival_ns=0.190000", "fall arrival_ns=0.160000");
  check_rejects(swapped, "the stage senses do not match sta's edges");
}

TEST_F(PathSta, PathLineWithinTwoFemtosecondsPasses) {
  check_rejects(replaced(good_output, "arrival_ns=0.160000", "arrival_ns=0.160003"),
                "input rise at slew 0.1 ns, load 0.01 pF: the path ends at 0.160003 ns");
  EXPECT_NO_THROW(check(replaced(good_output, "arrival_ns=0.160000", "arrival_ns=0.160001")));
}

// ---------------------------------------------------------------------------
// OpenSTA runs
// ---------------------------------------------------------------------------

TEST_F(PathSta, MissingStaFails) {
  expect_error([&] { run_sta("/nonexistent/sta"); }, "/nonexistent/sta was not found");
}

TEST_F(PathEstimateWithSta, OwnLookupsMatchSta) {
  expect_own_lookups_match_sta();
}

TEST_F(PathEstimateConditionalSlower, OwnLookupsMatchSta) {
  expect_own_lookups_match_sta();
}

TEST_F(PathEstimateWithSta, OppositeEdgeMissesByMoreThanOnePercent) {
  const ct::StaArrivals arrivals = run_sta();
  for (double slew_ns : slews_ns)
    for (double load_pf : loads_pf)
      for (Edge input_edge : {Edge::rise, Edge::fall}) {
        const double sta_ns = ct::sta_arrival_ns(arrivals, path, path.points.back(), input_edge, slew_ns, load_pf);
        const double swapped_ns =
            ct::estimate_path(path, library, ct::opposite(input_edge), slew_ns, load_pf).arrival_ns;
        EXPECT_GT(std::fabs(swapped_ns - sta_ns), 0.01 * sta_ns)
            << ct::edge_name(input_edge) << " slew " << slew_ns << " load " << load_pf;
      }
}

TEST_F(PathEstimateWithSta, DoubledDelayTablesMissByMoreThanOnePercent) {
  const ct::StaArrivals arrivals = run_sta();
  std::map<std::string, ct::KitCell> doubled = library;
  for (auto& [name, cell] : doubled)
    for (ct::PinModel& pin : cell.pins)
      for (ct::TimingGroup& group : pin.timing)
        for (const char* table : {"cell_rise", "cell_fall"})
          for (double& value : group.tables.at(table).values) value *= 2;
  for (double slew_ns : slews_ns)
    for (double load_pf : loads_pf)
      for (Edge input_edge : {Edge::rise, Edge::fall}) {
        const double sta_ns = ct::sta_arrival_ns(arrivals, path, path.points.back(), input_edge, slew_ns, load_pf);
        const double doubled_ns = ct::estimate_path(path, doubled, input_edge, slew_ns, load_pf).arrival_ns;
        EXPECT_GT(std::fabs(doubled_ns - sta_ns), 0.01 * sta_ns)
            << ct::edge_name(input_edge) << " slew " << slew_ns << " load " << load_pf;
      }
}

// ---------------------------------------------------------------------------
// Paths launched by a flop
// ---------------------------------------------------------------------------

namespace {

// What sta/flop_paths.tcl prints for flop_chain.v launched by the clock, at
// one slew and load. Q rise: u2/Y falls, u3/Y and u4/D rise.
const std::string flop_output =
    "CTSTA arc instance=u1 from=CLK to=Q type=Reg_Clk_to_Q condition=-\n"
    "CTSTA arc instance=u1 from=RESET_B to=Q type=- condition=-\n"
    "CTSTA arc instance=u2 from=A1 to=Y type=combinational condition=A2*!B1\n"
    "CTSTA arc instance=u2 from=A2 to=Y type=- condition=-\n"
    "CTSTA arc instance=u2 from=B1 to=Y type=- condition=-\n"
    "CTSTA arc instance=u3 from=A2 to=Y type=combinational condition=-\n"
    "CTSTA arc instance=u3 from=A1 to=Y type=- condition=-\n"
    "CTSTA arc instance=u3 from=B1 to=Y type=- condition=-\n"
    "CTSTA launch slew_ns=0.1 load_pf=0.01 pin=u1/CLK edge=rise arrival_ns=0.000000 arc_slew_ns=0.100000\n"
    "CTSTA point slew_ns=0.1 load_pf=0.01 pin=u1/Q arrival_rise_ns=0.400000 arrival_fall_ns=0.300000 "
    "slew_rise_ns=0.050000 slew_fall_ns=0.040000\n"
    "CTSTA point slew_ns=0.1 load_pf=0.01 pin=u2/Y arrival_rise_ns=0.380000 arrival_fall_ns=0.450000 "
    "slew_rise_ns=0.060000 slew_fall_ns=0.040000\n"
    "CTSTA point slew_ns=0.1 load_pf=0.01 pin=u3/Y arrival_rise_ns=0.520000 arrival_fall_ns=0.430000 "
    "slew_rise_ns=0.090000 slew_fall_ns=0.070000\n"
    "CTSTA point slew_ns=0.1 load_pf=0.01 pin=u4/D arrival_rise_ns=0.520000 arrival_fall_ns=0.430000 "
    "slew_rise_ns=0.090000 slew_fall_ns=0.070000\n"
    "CTSTA end slew_ns=0.1 load_pf=0.01 input_edge=rise output_edge=rise arrival_ns=0.520000\n"
    "CTSTA end slew_ns=0.1 load_pf=0.01 input_edge=rise output_edge=fall arrival_ns=0.430000\n";

// The writer's made-up dfrtp_4 and a21oi_2 merged into one file, and
// flop_chain.v through it, launched by the clock or the clear
class FlopPathSta : public ct::test::FolderTest {
 protected:
  void SetUp() override {
    FolderTest::SetUp();
    std::vector<ct::SourcedLibrary> inputs;
    for (const char* name : {"writer_dfrtp_4.lib", "writer_a21oi_2.lib"}) {
      const std::string source = CT_SOURCE_DIR "/tests/cases/liberty/" + std::string(name);
      inputs.push_back({source, ct::read_liberty_file(source)});
    }
    liberty_path = (folder / "flops.lib").string();
    ct::write_liberty_file(liberty_path, ct::merge_libraries(inputs, "ct_flop_paths", {}),
                           "command: path_sta_test");
    const ct::KitLiberty liberty(liberty_path, ct::LibertyOrigin::written);
    for (const std::string& cell : liberty.cell_names()) library.emplace(cell, liberty.cell(cell));
    clock_path = build(ct::PathLaunch::clock);
    clear_path = build(ct::PathLaunch::clear);
  }

  ct::TimedPath build(ct::PathLaunch launch) const {
    ct::PathSpec spec;
    spec.name = launch == ct::PathLaunch::clock ? "flop_clock" : "flop_clear";
    spec.verilog_path = CT_SOURCE_DIR "/tests/cases/paths_check/flop_chain.v";
    spec.launch = launch;
    spec.from_port = launch == ct::PathLaunch::clock ? "clk" : "reset_b";
    spec.clock_port = "clk";
    spec.data_port = "d";
    spec.to_port = "u4/D";
    spec.case_levels = {{"hold_0", false}, {"hold_1", true}};
    if (launch == ct::PathLaunch::clock) spec.case_levels.push_back({"reset_b", true});
    return ct::build_timed_path(spec, ct::read_structural_verilog(spec.verilog_path), library);
  }

  void check(const std::string& output) {
    ct::check_sta_arrivals(ct::parse_sta_arrivals(output, "sta.log"), clock_path, {0.1}, {0.01}, "sta.log");
  }

  void check_rejects(const std::string& output, const std::string& expected) {
    expect_error([&] { check(output); }, expected);
  }

  ct::StaArrivals run_sta(const ct::TimedPath& path, const std::string& script = CT_SOURCE_DIR "/sta/flop_paths.tcl") {
    return ct::run_sta_arrivals(path, liberty_path, "", slews_ns, loads_pf, (folder / path.spec.name).string(), "sta",
                                script);
  }

  std::string liberty_path;
  std::map<std::string, ct::KitCell> library;
  ct::TimedPath clock_path;
  ct::TimedPath clear_path;
  const std::vector<double> slews_ns = {0.03, 0.9};  // both off the grid
  const std::vector<double> loads_pf = {0.004, 0.1};
};

}  // namespace

TEST(PathStaParse, ReadsLaunchAndEndLines) {
  const ct::StaArrivals arrivals = ct::parse_sta_arrivals(flop_output, "sta.log");
  ASSERT_EQ(arrivals.launches.size(), 1u);
  EXPECT_EQ(arrivals.launches[0].pin, "u1/CLK");
  EXPECT_EQ(arrivals.launches[0].edge, Edge::rise);
  EXPECT_DOUBLE_EQ(arrivals.launches[0].slew_ns, 0.1);
  EXPECT_DOUBLE_EQ(arrivals.launches[0].arrival_ns, 0);
  EXPECT_DOUBLE_EQ(arrivals.launches[0].arc_slew_ns, 0.1);
  ASSERT_EQ(arrivals.pin_ends.size(), 2u);
  EXPECT_EQ(arrivals.pin_ends[1].input_edge, Edge::rise);
  EXPECT_EQ(arrivals.pin_ends[1].output_edge, Edge::fall);
  EXPECT_DOUBLE_EQ(arrivals.pin_ends[1].arrival_ns, 0.43);
  EXPECT_TRUE(arrivals.ends.empty());
  EXPECT_EQ(arrivals.arcs[0].type, "Reg_Clk_to_Q");
}

TEST(PathStaParse, LaunchLineWithoutFieldFails) {
  parse_rejects(replaced(flop_output, " arc_slew_ns=0.100000", ""), "sta.log:9: expected exactly the fields");
  parse_rejects(replaced(flop_output, " pin=u1/CLK", ""), "sta.log:9: expected exactly the fields");
}

TEST(PathStaParse, GarbledLaunchLineFails) {
  parse_rejects(replaced(flop_output, "edge=rise arrival_ns", "edge=up arrival_ns"), "sta.log:9: edge=up is neither");
  parse_rejects(replaced(flop_output, "arc_slew_ns=0.100000", "arc_slew_ns=-INF"),
                "sta.log:9: arc_slew_ns=-INF is not a number");
  parse_rejects(replaced(flop_output, "arrival_ns=0.000000", "arrival_ns=0.0.0"), "sta.log:9: arrival_ns=0.0.0 is not");
}

TEST(PathStaParse, EndLineWithoutFieldFails) {
  parse_rejects(replaced(flop_output, " output_edge=fall", ""), "sta.log:15: expected exactly the fields");
}

TEST(PathStaParse, GarbledEndLineFails) {
  parse_rejects(replaced(flop_output, "output_edge=fall", "output_edge=falling"),
                "sta.log:15: output_edge=falling is neither rise nor fall");
  parse_rejects(replaced(flop_output, "output_edge=rise arrival_ns=0.520000", "output_edge=rise arrival_ns=x"),
                "sta.log:14: arrival_ns=x is not a number");
}

TEST(PathStaParse, PointWithoutArrivalOfAnEdge) {
  const ct::StaArrivals arrivals =
      ct::parse_sta_arrivals(replaced(flop_output, "arrival_rise_ns=0.400000", "arrival_rise_ns=-INF"), "sta.log");
  EXPECT_TRUE(std::isinf(arrivals.points[0].arrival_rise_ns));
  EXPECT_LT(arrivals.points[0].arrival_rise_ns, 0);
  parse_rejects(replaced(flop_output, "arrival_rise_ns=0.400000", "arrival_rise_ns=-inf"),
                "sta.log:10: arrival_rise_ns=-inf is not a number");
  parse_rejects(replaced(flop_output, "arrival_rise_ns=0.400000", "arrival_rise_ns=INF"),
                "sta.log:10: arrival_rise_ns=INF is not a number");
}

TEST(PathStaParse, ArcTypesOfTimingTypes) {
  EXPECT_EQ(ct::sta_arc_type("combinational"), "combinational");
  EXPECT_EQ(ct::sta_arc_type("rising_edge"), "Reg_Clk_to_Q");
  EXPECT_EQ(ct::sta_arc_type("clear"), "Reg_Set/Clr");
  expect_error([] { ct::sta_arc_type("setup_rising"); }, "no OpenSTA role is known for timing_type setup_rising");
}

TEST_F(FlopPathSta, GoodOutputPasses) {
  EXPECT_NO_THROW(check(flop_output));
  const ct::StaArrivals arrivals = ct::parse_sta_arrivals(flop_output, "sta.log");
  EXPECT_DOUBLE_EQ(ct::sta_arrival_ns(arrivals, clock_path, clock_path.points[1], Edge::rise, 0.1, 0.01), 0.45);
  EXPECT_DOUBLE_EQ(ct::sta_arrival_ns(arrivals, clock_path, clock_path.points[1], Edge::fall, 0.1, 0.01), 0.38);
}

TEST_F(FlopPathSta, ArrivalOfNeededEdgeMissingFails) {
  check_rejects(replaced(flop_output, "pin=u4/D arrival_rise_ns=0.520000", "pin=u4/D arrival_rise_ns=-INF"),
                "sta gave no rise arrival at u4/D for slew 0.1 ns, load 0.01 pF");
  const ct::StaArrivals arrivals =
      ct::parse_sta_arrivals(replaced(flop_output, "arrival_rise_ns=0.400000", "arrival_rise_ns=-INF"), "sta.log");
  expect_error([&] { ct::sta_arrival_ns(arrivals, clock_path, clock_path.points[0], Edge::rise, 0.1, 0.01); },
               "sta gave no rise arrival at u1/Q for slew 0.1 ns, load 0.01 pF");
}

TEST_F(FlopPathSta, OtherArcAtTheFlopFails) {
  check_rejects(replaced(flop_output, "type=Reg_Clk_to_Q", "type=combinational"),
                "sta takes the combinational arc \"-\" of u1 CLK -> Q, the path launches by its rising_edge arc");
  check_rejects(replaced(flop_output, "type=Reg_Clk_to_Q", "type=-"), "sta leaves 0 arcs of u1 CLK -> Q enabled");
}

TEST_F(FlopPathSta, DisabledArcLeftEnabledFails) {
  check_rejects(replaced(flop_output, "from=RESET_B to=Q type=-", "from=RESET_B to=Q type=Reg_Set/Clr"),
                "sta leaves the Reg_Set/Clr arc of u1 RESET_B -> Q enabled, which the path disables");
  check_rejects(replaced(flop_output, "from=B1 to=Y type=- condition=-\nCTSTA launch",
                         "from=B1 to=Y type=combinational condition=-\nCTSTA launch"),
                "sta leaves the combinational arc of u3 B1 -> Y enabled");
}

TEST_F(FlopPathSta, DisabledArcNotPrintedFails) {
  check_rejects(replaced(flop_output, "CTSTA arc instance=u1 from=RESET_B to=Q type=- condition=-\n", ""),
                "sta printed no arc line of u1 RESET_B -> Q");
}

TEST_F(FlopPathSta, MissingLaunchLineFails) {
  const std::string launch = flop_output.substr(flop_output.find("CTSTA launch"));
  check_rejects(replaced(flop_output, launch.substr(0, launch.find('\n') + 1), ""), "0 launch lines where 1 were due");
}

TEST_F(FlopPathSta, LaunchAfterZeroFails) {
  check_rejects(replaced(flop_output, "arrival_ns=0.000000 arc_slew_ns", "arrival_ns=0.000003 arc_slew_ns"),
                "u1/CLK rise arrives at 3e-06 ns with slew 0.1 ns; the launch must start there at 0 ns");
  EXPECT_NO_THROW(check(replaced(flop_output, "arrival_ns=0.000000 arc_slew_ns", "arrival_ns=0.000001 arc_slew_ns")));
}

TEST_F(FlopPathSta, LaunchWithoutInputSlewFails) {
  check_rejects(replaced(flop_output, "arc_slew_ns=0.100000", "arc_slew_ns=0.000000"),
                "u1/CLK rise arrives at 0 ns with slew 0 ns; the launch must start there at 0 ns with the input slew");
  check_rejects(replaced(flop_output, "arc_slew_ns=0.100000", "arc_slew_ns=0.100003"), "with slew 0.100003 ns");
  EXPECT_NO_THROW(check(replaced(flop_output, "arc_slew_ns=0.100000", "arc_slew_ns=0.099999")));
}

TEST_F(FlopPathSta, LaunchAtOtherPinOrEdgeFails) {
  check_rejects(replaced(flop_output, "pin=u1/CLK", "pin=u4/CLK"), "no launch line of u1/CLK rise");
  check_rejects(replaced(flop_output, "pin=u1/CLK edge=rise", "pin=u1/CLK edge=fall"), "no launch line of u1/CLK rise");
}

TEST_F(FlopPathSta, MissingEndLineFails) {
  check_rejects(replaced(flop_output, "CTSTA end slew_ns=0.1 load_pf=0.01 input_edge=rise output_edge=fall "
                                      "arrival_ns=0.430000\n", ""),
                "1 end lines where 2 were due");
}

TEST_F(FlopPathSta, EndLinesOfSwappedEdgesFail) {
  std::string swapped = replaced(flop_output, "output_edge=rise arrival_ns=0.520000", "output_edge=rise arrival_ns=0.430000");
  swapped = replaced(swapped, "output_edge=fall arrival_ns=0.430000", "output_edge=fall arrival_ns=0.520000");
  check_rejects(swapped, "the stage senses do not match sta's edges");
  check_rejects(replaced(flop_output, "output_edge=rise arrival_ns", "output_edge=fall arrival_ns"),
                "no end line for input rise");
}

TEST_F(FlopPathSta, PathLineOnFlopPathFails) {
  check_rejects(flop_output + "CTSTA path slew_ns=0.1 load_pf=0.01 input_edge=rise arrival_ns=0.520000\n",
                "1 path lines where 0 were due");
}

TEST_F(PathSta, LaunchLineOnPortPathFails) {
  check_rejects(good_output + "CTSTA launch slew_ns=0.1 load_pf=0.01 pin=u1/A edge=rise arrival_ns=0 arc_slew_ns=0.1\n",
                "1 launch lines where 0 were due");
  check_rejects(good_output + "CTSTA end slew_ns=0.1 load_pf=0.01 input_edge=rise output_edge=fall arrival_ns=0.16\n",
                "1 end lines where 0 were due");
}

TEST_F(FlopPathSta, ClockLaunchOwnLookupsMatchSta) {
  const ct::StaArrivals arrivals = run_sta(clock_path);
  for (double slew_ns : slews_ns)
    for (double load_pf : loads_pf)
      for (Edge launch_edge : {Edge::rise, Edge::fall}) {
        const double sta_ns =
            ct::sta_arrival_ns(arrivals, clock_path, clock_path.points.back(), launch_edge, slew_ns, load_pf);
        const double own_ns = ct::estimate_path(clock_path, library, launch_edge, slew_ns, load_pf).arrival_ns;
        EXPECT_NEAR(own_ns, sta_ns, 1e-5) << "Q " << ct::edge_name(launch_edge) << " slew " << slew_ns << " load "
                                          << load_pf;
      }
}

TEST_F(FlopPathSta, ClearLaunchOwnLookupsMatchSta) {
  const ct::StaArrivals arrivals = run_sta(clear_path);
  EXPECT_EQ(arrivals.arcs.front().type, "Reg_Set/Clr");
  for (double slew_ns : slews_ns)
    for (double load_pf : loads_pf) {
      const double sta_ns =
          ct::sta_arrival_ns(arrivals, clear_path, clear_path.points.back(), Edge::fall, slew_ns, load_pf);
      const double own_ns = ct::estimate_path(clear_path, library, Edge::fall, slew_ns, load_pf).arrival_ns;
      EXPECT_NEAR(own_ns, sta_ns, 1e-5) << "slew " << slew_ns << " load " << load_pf;
    }
}

TEST_F(FlopPathSta, EndPinCapacitanceIsPartOfTheLastLoad) {
  const ct::PathEstimate estimate = ct::estimate_path(clock_path, library, Edge::rise, 0.03, 0.004);
  ASSERT_EQ(estimate.stages.size(), 3u);
  const ct::PinModel& data = library.at("sky130_fd_sc_hd__dfrtp_4").pin("D");
  EXPECT_DOUBLE_EQ(estimate.stages[2].load_pf, 0.004 + data.rise_capacitance_pf);
  const ct::PinModel& next = library.at("sky130_fd_sc_hd__a21oi_2").pin("A1");
  EXPECT_DOUBLE_EQ(estimate.stages[0].load_pf, next.rise_capacitance_pf);
  EXPECT_EQ(estimate.stages[0].output_edge, Edge::rise);
  EXPECT_EQ(estimate.stages[1].output_edge, Edge::fall);
}

TEST_F(FlopPathSta, OppositeLaunchEdgeMissesByMoreThanOnePercent) {
  const ct::StaArrivals arrivals = run_sta(clock_path);
  for (double slew_ns : slews_ns)
    for (double load_pf : loads_pf)
      for (Edge launch_edge : {Edge::rise, Edge::fall}) {
        const double sta_ns =
            ct::sta_arrival_ns(arrivals, clock_path, clock_path.points.back(), launch_edge, slew_ns, load_pf);
        const double swapped_ns =
            ct::estimate_path(clock_path, library, ct::opposite(launch_edge), slew_ns, load_pf).arrival_ns;
        EXPECT_GT(std::fabs(swapped_ns - sta_ns), 0.01 * sta_ns);
      }
}
