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

// Y = !(A&B). The unconditional group of each pin is 10% slower than its
// conditional one, so the transition passed on comes from the group that
// the case levels disable.
ct::CellModel made_up_nand2() {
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
  output.timing = {made_up_group("A", "", 1.1), made_up_group("A", "B", 1.0), made_up_group("B", "", 1.1),
                   made_up_group("B", "A", 1.0)};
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
                           corner, made_up_nand2());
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

  std::string liberty_path;
  std::map<std::string, ct::KitCell> library;
  ct::TimedPath path;
  const std::vector<double> slews_ns = {0.1, 0.6};    // both off the grid
  const std::vector<double> loads_pf = {0.005, 0.03};
};

class PathEstimateWithSta : public PathSta {};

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
  const ct::StaArrivals arrivals = run_sta();
  for (double slew_ns : slews_ns)
    for (double load_pf : loads_pf)
      for (Edge input_edge : {Edge::rise, Edge::fall}) {
        const double sta_ns = ct::sta_arrival_ns(arrivals, path, path.points.back(), input_edge, slew_ns, load_pf);
        const double own_ns = ct::estimate_path(path, library, input_edge, slew_ns, load_pf).arrival_ns;
        EXPECT_NEAR(own_ns, sta_ns, 1e-5) << ct::edge_name(input_edge) << " slew " << slew_ns << " load " << load_pf;
      }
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
