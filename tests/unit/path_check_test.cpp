// ---------------------------------------------------------------------------
// path_check_test.cpp - path delays, ngspice records and own lookups
// ---------------------------------------------------------------------------
#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "core/command.h"
#include "core/types.h"
#include "liberty/kit_reader.h"
#include "paths/path_check.h"
#include "paths/path_deck.h"
#include "paths/path_estimate.h"
#include "paths/path_spec.h"
#include "paths/path_sta.h"
#include "paths/timed_path.h"
#include "paths/verilog_reader.h"
#include "spice/ct_parser.h"
#include "test_support.h"

using ct::Edge;
using ct::test::expect_error;
namespace fs = std::filesystem;

namespace {

// ---------------------------------------------------------------------------
// Made-up two-stage path
// ---------------------------------------------------------------------------

ct::Table2D table(std::vector<double> index_1, std::vector<double> index_2, std::vector<double> values) {
  return {std::move(index_1), std::move(index_2), std::move(values)};
}

ct::Table2D shifted(ct::Table2D table, double by_ns) {
  for (double& value : table.values) value += by_ns;
  return table;
}

ct::PinModel input_pin(const std::string& name, double rise_capacitance_pf, double fall_capacitance_pf) {
  ct::PinModel pin;
  pin.name = name;
  pin.direction = "input";
  pin.rise_capacitance_pf = rise_capacitance_pf;
  pin.fall_capacitance_pf = fall_capacitance_pf;
  return pin;
}

ct::TimingGroup group(const std::string& related_pin, const std::string& when, const ct::Table2D& cell_rise,
                      const ct::Table2D& cell_fall, const ct::Table2D& rise_transition,
                      const ct::Table2D& fall_transition) {
  ct::TimingGroup timing;
  timing.related_pin = related_pin;
  timing.timing_sense = ct::TimingSense::negative_unate;
  timing.when = when;
  timing.tables = {{"cell_rise", cell_rise},
                   {"cell_fall", cell_fall},
                   {"rise_transition", rise_transition},
                   {"fall_transition", fall_transition}};
  return timing;
}

// Grids and tables of the two cells. The four entries around each lookup all differ.
const std::vector<double> nand_slews_ns = {0.1, 0.4, 1.0};
const std::vector<double> nand_loads_pf = {0.01, 0.02, 0.04};
const std::vector<double> inv_slews_ns = {0.05, 0.2, 0.8};
const std::vector<double> inv_loads_pf = {0.005, 0.02, 0.04};

const ct::Table2D nand_cell_fall = table(nand_slews_ns, nand_loads_pf, {0.030, 0.040, 0.060,
                                                                        0.050, 0.062, 0.085,
                                                                        0.090, 0.105, 0.140});
const ct::Table2D nand_fall_transition = table(nand_slews_ns, nand_loads_pf, {0.020, 0.030, 0.050,
                                                                              0.040, 0.052, 0.076,
                                                                              0.080, 0.096, 0.130});
const ct::Table2D inv_cell_rise = table(inv_slews_ns, inv_loads_pf, {0.020, 0.035, 0.050,
                                                                     0.030, 0.046, 0.064,
                                                                     0.070, 0.090, 0.110});
const ct::Table2D inv_rise_transition = table(inv_slews_ns, inv_loads_pf, {0.015, 0.040, 0.070,
                                                                           0.030, 0.056, 0.088,
                                                                           0.090, 0.120, 0.160});

// test_nand2 (Y = !(A&B)) with a conditional and an unconditional group of
// A. The unconditional group is slower, as the entry-wise worst over states is.
ct::KitCell nand2() {
  ct::KitCell cell;
  cell.name = "test_nand2";
  ct::PinModel output;
  output.name = "Y";
  output.direction = "output";
  output.function = "!(A&B)";
  output.timing = {group("A", "B", shifted(nand_cell_fall, 0.004), nand_cell_fall, shifted(nand_fall_transition, 0.004),
                         nand_fall_transition),
                   group("A", "", shifted(nand_cell_fall, 0.024), shifted(nand_cell_fall, 0.020),
                         shifted(nand_fall_transition, 0.014), shifted(nand_fall_transition, 0.010))};
  cell.pins = {input_pin("A", 0.0021, 0.0019), input_pin("B", 0.0023, 0.0020), output};
  return cell;
}

// test_inv (Y = !A), one unconditional group
ct::KitCell inv() {
  ct::KitCell cell;
  cell.name = "test_inv";
  ct::PinModel output;
  output.name = "Y";
  output.direction = "output";
  output.function = "!A";
  output.timing = {group("A", "", inv_cell_rise, shifted(inv_cell_rise, -0.005), inv_rise_transition,
                         shifted(inv_rise_transition, -0.005))};
  cell.pins = {input_pin("A", 0.015, 0.025), output};
  return cell;
}

std::map<std::string, ct::KitCell> made_up_library() { return {{"test_nand2", nand2()}, {"test_inv", inv()}}; }

// The made-up library with both transition tables of A's conditional group
// shifted by conditional_ns and those of its unconditional group by
// unconditional_ns, the conditional group first or last in the pin's list
std::map<std::string, ct::KitCell> library_with_transitions(double conditional_ns, double unconditional_ns,
                                                            bool conditional_first) {
  std::map<std::string, ct::KitCell> library = made_up_library();
  std::vector<ct::TimingGroup>& timing = library.at("test_nand2").pins[2].timing;
  for (ct::TimingGroup& group : timing) {
    const double by_ns = group.when.empty() ? unconditional_ns : conditional_ns;
    group.tables.at("rise_transition") = shifted(nand_fall_transition, by_ns);
    group.tables.at("fall_transition") = shifted(nand_fall_transition, by_ns);
  }
  if (!conditional_first) std::swap(timing[0], timing[1]);
  return library;
}

const std::string chain_text =
    "module chain2 (a, hold_1, y);\n"
    "  input a;\n"
    "  input hold_1;\n"
    "  output y;\n"
    "  wire n1;\n"
    "  test_nand2 u1 (.A(a), .B(hold_1), .Y(n1));\n"
    "  test_inv   u2 (.A(n1), .Y(y));\n"
    "endmodule\n";

ct::PathSpec chain_spec() {
  ct::PathSpec spec;
  spec.name = "chain2";
  spec.verilog_path = "chain2.v";
  spec.from_port = "a";
  spec.to_port = "y";
  spec.case_levels = {{"hold_1", true}};
  return spec;
}

ct::TimedPath chain_path(const ct::PathSpec& spec = chain_spec()) {
  return ct::build_timed_path(spec, ct::parse_structural_verilog(chain_text, "chain2.v"), made_up_library());
}

// ---------------------------------------------------------------------------
// Rows and records
// ---------------------------------------------------------------------------

ct::PathDelayRow row(double spice_ns, double sta_ns) {
  ct::PathDelayRow delay;
  delay.path = "chain2";
  delay.spice_ns = spice_ns;
  delay.sta_ns = sta_ns;
  return delay;
}

const std::vector<double> run_slews_ns = {0.25, 0.7};
const std::vector<double> run_loads_pf = {0.0125, 0.03};

// ngspice output of the chain2 deck at the four settings
const std::string spice_output =
    "Circuit: * path chain2\n"
    "CT slew_ns=0.25 load_pf=0.0125 on_rise_1_ns=0.051 on_fall_1_ns=0.062 on_rise_2_ns=0.093 on_fall_2_ns=0.104 "
    "half_period_ns=2.9 window_doublings=0\n"
    "CT slew_ns=0.25 load_pf=0.03 on_rise_1_ns=0.052 on_fall_1_ns=0.063 on_rise_2_ns=0.121 on_fall_2_ns=0.132 "
    "half_period_ns=3.6 window_doublings=0\n"
    "CT slew_ns=0.7 load_pf=0.0125 on_rise_1_ns=0.091 on_fall_1_ns=0.102 on_rise_2_ns=0.143 on_fall_2_ns=0.154 "
    "half_period_ns=4.4 window_doublings=0\n"
    "CT slew_ns=0.7 load_pf=0.03 on_rise_1_ns=0.092 on_fall_1_ns=0.103 on_rise_2_ns=0.171 on_fall_2_ns=0.182 "
    "half_period_ns=5.1 window_doublings=1\n"
    "Total analysis time (seconds) = 0.2\n";

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  const std::size_t at = text.find(from);
  if (at == std::string::npos) throw ct::Error("no \"" + from + "\" to replace");
  return text.replace(at, from.size(), to);
}

ct::PathSpiceRecords read_records(const std::string& output, std::size_t lines = 4) {
  const ct::TimedPath path = chain_path();
  return ct::read_path_records(ct::parse_ct_lines(output, ct::path_ct_keys(path), lines), path, run_slews_ns,
                               run_loads_pf, "path.out");
}

}  // namespace

// ---------------------------------------------------------------------------
// Worst row and bound
// ---------------------------------------------------------------------------

TEST(PathCheck, WorstIsLargestMagnitudeInBothOrders) {
  EXPECT_EQ(ct::worst_path_row({row(1.0, 0.88), row(1.0, 1.08)}), 0u);
  EXPECT_EQ(ct::worst_path_row({row(1.0, 1.08), row(1.0, 0.88)}), 1u);
}

TEST(PathCheck, WorstOfEqualMagnitudesIsFirst) {
  EXPECT_EQ(ct::worst_path_row({row(2.0, 2.5), row(2.0, 1.5)}), 0u);
  EXPECT_EQ(ct::worst_path_row({row(2.0, 1.5), row(2.0, 2.5)}), 0u);
}

TEST(PathCheck, WorstOfNoRowsFails) { expect_error([] { ct::worst_path_row({}); }, "no path delay to judge"); }

TEST(PathCheck, BoundOfTenPercentOnBothSides) {
  EXPECT_NEAR(row(1.0, 1.0999).error_pct(), 9.99, 1e-9);
  EXPECT_TRUE(row(1.0, 1.0999).passed());
  EXPECT_FALSE(row(1.0, 1.1001).passed());
  EXPECT_TRUE(row(1.0, 0.9001).passed());
  EXPECT_FALSE(row(1.0, 0.8999).passed());
}

// ---------------------------------------------------------------------------
// ngspice records
// ---------------------------------------------------------------------------

TEST(PathCheck, GoodRecordsRead) {
  const ct::PathSpiceRecords records = read_records(spice_output);
  EXPECT_EQ(records.size(), 4u);
  EXPECT_DOUBLE_EQ(ct::spice_arrival_ns(records, 1, Edge::fall, 0.7, 0.03), 0.182);
  EXPECT_DOUBLE_EQ(ct::spice_arrival_ns(records, 0, Edge::rise, 0.25, 0.0125), 0.051);
}

TEST(PathCheck, MissingMeasurementFails) {
  expect_error([] { read_records(replaced(spice_output, " on_rise_2_ns=0.121", "")); }, "missing key on_rise_2_ns");
}

TEST(PathCheck, NonPositiveArrivalFails) {
  expect_error([] { read_records(replaced(spice_output, "on_fall_2_ns=0.132", "on_fall_2_ns=0")); },
               "path.out: path chain2: point 2 (u2/Y) on input fall arrives at 0 ns at slew 0.25 ns, load 0.03 pF");
}

TEST(PathCheck, UnrequestedPairFails) {
  expect_error([] { read_records(replaced(spice_output, "slew_ns=0.7 load_pf=0.03", "slew_ns=0.8 load_pf=0.03")); },
               "slew 0.8 ns, load 0.03 pF was not asked for");
}

TEST(PathCheck, PairGivenTwiceFails) {
  expect_error([] { read_records(replaced(spice_output, "slew_ns=0.7 load_pf=0.03", "slew_ns=0.7 load_pf=0.0125")); },
               "slew 0.7 ns, load 0.0125 pF given twice");
}

TEST(PathCheck, MissingPairFails) {
  const std::string last = "CT slew_ns=0.7 load_pf=0.03";
  const std::string three_lines = spice_output.substr(0, spice_output.find(last));
  expect_error([&] { read_records(three_lines, 3); }, "3 slew and load pairs where 4 were run");
}

TEST(PathCheck, SettingsAtEndIntervalMidpoints) {
  const auto [slews_ns, loads_pf] = ct::path_settings(chain_path(), made_up_library());
  ASSERT_EQ(slews_ns.size(), 2u);
  ASSERT_EQ(loads_pf.size(), 2u);
  EXPECT_DOUBLE_EQ(slews_ns[0], (0.1 + 0.4) / 2);
  EXPECT_DOUBLE_EQ(slews_ns[1], (0.4 + 1.0) / 2);
  EXPECT_DOUBLE_EQ(loads_pf[0], (0.005 + 0.02) / 2);
  EXPECT_DOUBLE_EQ(loads_pf[1], (0.02 + 0.04) / 2);
}

TEST(PathCheck, SettingsOfOneEntryGridFail) {
  std::map<std::string, ct::KitCell> library = made_up_library();
  ct::Table2D& cell_rise = library.at("test_inv").pins[1].timing[0].tables.at("cell_rise");
  cell_rise = table(inv_slews_ns, {0.02}, {0.035, 0.046, 0.090});
  expect_error([&] { ct::path_settings(chain_path(), library); }, "u2 index_2 has fewer than two entries");
}

// ---------------------------------------------------------------------------
// Own lookups worked by hand
// ---------------------------------------------------------------------------

// Input rise at 0.7 ns (last slew interval of the nand), end load 0.03 pF.
// u1's Y falls into the inverter's fall_capacitance of 0.025 pF.
TEST(PathEstimate, TwoStagesByHand) {
  const ct::PathEstimate estimate = ct::estimate_path(chain_path(), made_up_library(), Edge::rise, 0.7, 0.03);
  ASSERT_EQ(estimate.stages.size(), 2u);

  // u1: cell_fall of the group when "B", between slews 0.4 and 1.0 and loads 0.02 and 0.04
  const double t1 = (0.7 - 0.4) / (1.0 - 0.4);
  const double u1 = (0.025 - 0.02) / (0.04 - 0.02);
  const double delay_1 = (1 - t1) * (1 - u1) * 0.062 + (1 - t1) * u1 * 0.085 + t1 * (1 - u1) * 0.105 + t1 * u1 * 0.140;
  const double conditional_slew = (1 - t1) * (1 - u1) * 0.052 + (1 - t1) * u1 * 0.076 + t1 * (1 - u1) * 0.096 +
                                  t1 * u1 * 0.130;
  const double unconditional_slew = (1 - t1) * (1 - u1) * 0.062 + (1 - t1) * u1 * 0.086 + t1 * (1 - u1) * 0.106 +
                                    t1 * u1 * 0.140;
  EXPECT_EQ(estimate.stages[0].instance, "u1");
  EXPECT_EQ(estimate.stages[0].output_edge, Edge::fall);
  EXPECT_DOUBLE_EQ(estimate.stages[0].load_pf, 0.025);
  EXPECT_NEAR(estimate.stages[0].delay_ns, delay_1, 1e-12);
  EXPECT_NEAR(delay_1, 0.09075, 1e-12);
  EXPECT_GT(unconditional_slew, conditional_slew);
  EXPECT_NEAR(estimate.stages[0].output_slew_ns, unconditional_slew, 1e-12);

  // u2: cell_rise of the inverter, between slews 0.05 and 0.2 and loads 0.02 and 0.04
  const double t2 = (unconditional_slew - 0.05) / (0.2 - 0.05);
  const double u2 = (0.03 - 0.02) / (0.04 - 0.02);
  const double delay_2 = (1 - t2) * (1 - u2) * 0.035 + (1 - t2) * u2 * 0.050 + t2 * (1 - u2) * 0.046 + t2 * u2 * 0.064;
  const double slew_2 = (1 - t2) * (1 - u2) * 0.040 + (1 - t2) * u2 * 0.070 + t2 * (1 - u2) * 0.056 + t2 * u2 * 0.088;
  EXPECT_EQ(estimate.stages[1].output_edge, Edge::rise);
  EXPECT_NEAR(estimate.stages[1].input_slew_ns, unconditional_slew, 1e-12);
  EXPECT_DOUBLE_EQ(estimate.stages[1].load_pf, 0.03);
  EXPECT_NEAR(estimate.stages[1].delay_ns, delay_2, 1e-12);
  EXPECT_NEAR(estimate.stages[1].output_slew_ns, slew_2, 1e-12);
  EXPECT_NEAR(estimate.arrival_ns, delay_1 + delay_2, 1e-12);
  EXPECT_NEAR(estimate.arrival_ns, 0.1366875, 1e-12);
}

// u1 at slew 0.7 ns between slews 0.4 and 1.0. Its Y falls into 0.025 pF
// (t = 0.5, u = 0.25) on an input rise and rises into 0.015 pF (t = 0.5,
// u = 0.5) on an input fall. Shifting a table shifts its lookup by as much.
TEST(PathEstimate, TransitionFromTheSlowerGroupInBothOrders) {
  const double fall_base_ns = 0.375 * 0.052 + 0.125 * 0.076 + 0.375 * 0.096 + 0.125 * 0.130;
  const double rise_base_ns = 0.25 * (0.040 + 0.052 + 0.080 + 0.096);
  EXPECT_NEAR(fall_base_ns, 0.08125, 1e-12);
  EXPECT_NEAR(rise_base_ns, 0.067, 1e-12);
  const std::vector<std::pair<double, double>> shifts_ns = {{0.020, 0.006}, {0.006, 0.020}};
  for (const auto& [conditional_ns, unconditional_ns] : shifts_ns)
    for (bool conditional_first : {true, false})
      for (Edge input_edge : {Edge::rise, Edge::fall}) {
        const std::map<std::string, ct::KitCell> library =
            library_with_transitions(conditional_ns, unconditional_ns, conditional_first);
        const ct::PathEstimate estimate = ct::estimate_path(chain_path(), library, input_edge, 0.7, 0.03);
        const double base_ns = input_edge == Edge::rise ? fall_base_ns : rise_base_ns;
        const std::string setting = fmt::format("conditional +{} ns, unconditional +{} ns, conditional {}, input {}",
                                                conditional_ns, unconditional_ns, conditional_first ? "first" : "last",
                                                ct::edge_name(input_edge));
        EXPECT_NEAR(estimate.stages[0].output_slew_ns, base_ns + 0.020, 1e-12) << setting;
        EXPECT_NEAR(estimate.stages[1].input_slew_ns, base_ns + 0.020, 1e-12) << setting;
        if (input_edge == Edge::rise) {
          EXPECT_NEAR(estimate.stages[0].delay_ns, 0.09075, 1e-12) << setting;
        }
      }
}

TEST(PathEstimate, WireFails) {
  ct::PathSpec spec = chain_spec();
  spec.wires = {{"n1", 250, 25, 4}};
  spec.spef_path = "chain2.spef";
  const ct::TimedPath path = chain_path(spec);
  expect_error([&] { ct::estimate_path(path, made_up_library(), Edge::rise, 0.7, 0.03); },
               "path chain2 has a wire");
}

TEST(PathEstimate, LoadPinWithoutCapacitanceFails) {
  const ct::TimedPath path = chain_path();
  std::map<std::string, ct::KitCell> library = made_up_library();
  library.at("test_inv").pins[0].fall_capacitance_pf = 0;
  expect_error([&] { ct::estimate_path(path, library, Edge::rise, 0.7, 0.03); }, "u2 A has no fall_capacitance");
  EXPECT_NO_THROW(ct::estimate_path(path, library, Edge::fall, 0.7, 0.03));
}

// ---------------------------------------------------------------------------
// Own lookups bound and the verdict of a run
// ---------------------------------------------------------------------------

namespace {

ct::PathEstimateRow estimate_row(double own_ns, double sta_ns, Edge launch_edge = Edge::rise) {
  ct::PathEstimateRow estimate;
  estimate.input_edge = launch_edge;
  estimate.launch_edge = launch_edge;
  estimate.slew_ns = 0.7;
  estimate.load_pf = 0.03;
  estimate.estimate.arrival_ns = own_ns;
  estimate.sta_ns = sta_ns;
  return estimate;
}

// chain2 with both delays 2% over ngspice and the given own lookups
ct::PathResult judged(const std::vector<ct::PathEstimateRow>& estimates) {
  ct::PathResult result;
  result.path = chain_path();
  for (Edge edge : {Edge::rise, Edge::fall}) {
    ct::PathDelayRow delay = row(1.0, 1.02);
    delay.input_edge = delay.launch_edge = edge;
    delay.slew_ns = 0.7;
    delay.load_pf = 0.03;
    result.rows.push_back(delay);
  }
  result.estimates = estimates;
  return result;
}

}  // namespace

TEST(PathCheck, EstimateBoundOfOnePercentOnBothSides) {
  EXPECT_NEAR(estimate_row(1.0099, 1.0).difference_pct(), 0.99, 1e-9);
  EXPECT_NEAR(estimate_row(0.9899, 1.0).difference_pct(), -1.01, 1e-9);
  EXPECT_TRUE(estimate_row(1.0099, 1.0).passed());
  EXPECT_FALSE(estimate_row(1.0101, 1.0).passed());
  EXPECT_TRUE(estimate_row(0.9901, 1.0).passed());
  EXPECT_FALSE(estimate_row(0.9899, 1.0).passed());
}

TEST(PathCheck, RunWithinBothBoundsPasses) {
  EXPECT_NO_THROW(ct::check_path_results(
      {judged({estimate_row(1.0301, 1.02), estimate_row(1.0099, 1.02, Edge::fall)}), judged({})}));
}

TEST(PathCheck, RunWithEstimatePastBoundFailsNamingThePath) {
  const std::string rise_miss =
      "chain2 input rise slew 0.7 ns load 0.03 pF: own lookups 1.030400 ns, sta 1.020000 ns, +1.020% (bound 1%)";
  const std::string fall_miss =
      "chain2 input fall slew 0.7 ns load 0.03 pF: own lookups 1.009600 ns, sta 1.020000 ns, -1.020% (bound 1%)";
  const ct::PathResult rise_past = judged({estimate_row(1.0304, 1.02), estimate_row(1.0101, 1.02, Edge::fall)});
  const ct::PathResult fall_past = judged({estimate_row(1.0301, 1.02), estimate_row(1.0096, 1.02, Edge::fall)});
  expect_error([&] { ct::check_path_results({rise_past}); }, rise_miss);
  expect_error([&] { ct::check_path_results({fall_past}); }, fall_miss);
  expect_error([&] { ct::check_path_results({judged({}), fall_past}); },
               "the own lookups disagree with sta:\n  " + fall_miss);
}

TEST(PathCheck, RunWithDelayPastBoundFails) {
  ct::PathResult result = judged({estimate_row(1.1002, 1.1002)});
  result.rows[1].sta_ns = 1.1002;
  expect_error([&] { ct::check_path_results({judged({}), result}); },
               "miss the 10% bound or the own lookups disagree with sta:\n  chain2 input fall slew 0.7 ns load 0.03 "
               "pF: ngspice 1.00000 ns, sta 1.10020 ns, +10.02%");
}

// ---------------------------------------------------------------------------
// Cells left out of the library
// ---------------------------------------------------------------------------

namespace {

ct::VerilogModule two_cell_module() {
  return ct::parse_structural_verilog(
      "module two (a, y);\n  input a;\n  output y;\n  wire n1;\n"
      "  cell_one u1 (.A(a), .Y(n1));\n  cell_two u2 (.A(n1), .Y(y));\n  cell_two u3 (.A(n1), .Y());\nendmodule\n",
      "two.v");
}

ct::PathSpec two_cell_spec() {
  ct::PathSpec spec;
  spec.name = "two";
  return spec;
}

}  // namespace

TEST(PathCheck, EveryCellPresentLeavesNothingOut) {
  EXPECT_EQ(ct::path_left_out_reason(two_cell_spec(), two_cell_module(), {"cell_two", "cell_one"}, {}), "");
}

TEST(PathCheck, CellWithPresentRowLeavesThePathOut) {
  ct::LibertyPending pending;
  pending.cells["cell_two"] = "misses the 10% median by 12.3%";
  const std::string reason = ct::path_left_out_reason(two_cell_spec(), two_cell_module(), {"cell_one"}, pending);
  EXPECT_EQ(reason, "path two: cell_two is left out (misses the 10% median by 12.3%)");
}

TEST(PathCheck, CellMissingWithoutPresentRowFails) {
  ct::LibertyPending pending;
  pending.cells["cell_one"] = "misses";
  expect_error([&] { ct::path_left_out_reason(two_cell_spec(), two_cell_module(), {"cell_one"}, pending); },
               "cell cell_two is not in the library and no present row");
}

// ---------------------------------------------------------------------------
// Committed SPEF
// ---------------------------------------------------------------------------

TEST(PathCheck, SpefFixtureSameTextPasses) {
  ct::PathSpec spec;
  spec.name = "wired";
  spec.spef_path = ct::test::write_text(ct::test::scratch("spef_same"), "wired.spef", "*SPEF \"IEEE 1481-1998\"\n");
  EXPECT_NO_THROW(ct::check_spef_fixture(spec, "*SPEF \"IEEE 1481-1998\"\n", "paths.toml"));
}

TEST(PathCheck, SpefFixtureOneCharacterOffFails) {
  ct::PathSpec spec;
  spec.name = "wired";
  spec.spef_path = ct::test::write_text(ct::test::scratch("spef_off"), "wired.spef", "*SPEF \"IEEE 1481-1998\"\n");
  expect_error([&] { ct::check_spef_fixture(spec, "*SPEF \"IEEE 1481-1999\"\n", "paths.toml"); },
               "is not what the wires of paths.toml give");
}

TEST(PathCheck, SpefFixtureMissingFails) {
  ct::PathSpec spec;
  spec.name = "wired";
  spec.spef_path = (ct::test::scratch("spef_missing") / "absent.spef").string();
  expect_error([&] { ct::check_spef_fixture(spec, "*SPEF\n", "paths.toml"); }, "cannot be read");
}

// ---------------------------------------------------------------------------
// Paths launched by a flop
// ---------------------------------------------------------------------------

namespace {

// flop_chain.v on the writer's made-up dfrtp_4 and a21oi_2
std::map<std::string, ct::KitCell> flop_library() {
  std::map<std::string, ct::KitCell> library;
  for (const char* name : {"writer_dfrtp_4.lib", "writer_a21oi_2.lib"}) {
    const ct::KitLiberty liberty(CT_SOURCE_DIR "/tests/cases/liberty/" + std::string(name), ct::LibertyOrigin::written);
    for (const std::string& cell : liberty.cell_names()) library.emplace(cell, liberty.cell(cell));
  }
  return library;
}

ct::TimedPath flop_path(ct::PathLaunch launch) {
  ct::PathSpec spec;
  spec.name = "flop_chain";
  spec.verilog_path = CT_SOURCE_DIR "/tests/cases/paths_check/flop_chain.v";
  spec.launch = launch;
  spec.from_port = launch == ct::PathLaunch::clock ? "clk" : "reset_b";
  spec.clock_port = "clk";
  spec.data_port = "d";
  spec.to_port = "u4/D";
  spec.case_levels = {{"hold_0", false}, {"hold_1", true}};
  if (launch == ct::PathLaunch::clock) spec.case_levels.push_back({"reset_b", true});
  return ct::build_timed_path(spec, ct::read_structural_verilog(spec.verilog_path), flop_library());
}

// ngspice and sta at one slew and load, every point arriving at 0.5 ns in
// both tools but the end: 1 ns in ngspice for each launch edge, and in sta
// the given arrivals for Q rising and falling
struct FlopRun {
  ct::PathSpiceRecords spice;
  ct::StaArrivals sta;
};

FlopRun flop_run(const ct::TimedPath& path, double end_on_rise_ns, double end_on_fall_ns) {
  FlopRun run;
  ct::CtRecord record = {{"slew_ns", 0.1}, {"load_pf", 0.01}};
  for (std::size_t number = 1; number <= path.points.size(); ++number)
    for (Edge launch_edge : path.launch_edges())
      record[fmt::format("on_{}_{}_ns", ct::edge_name(launch_edge), number)] = number < path.points.size() ? 0.5 : 1.0;
  run.spice[{0.1, 0.01}] = record;
  for (const ct::PathPoint& point : path.points) {
    ct::StaPoint line{0.1, 0.01, point.pin, 0.5, 0.5, 0.05, 0.05};
    if (&point == &path.points.back()) {
      const bool end_rises_on_rise = point.edge_on_rise == Edge::rise;
      line.arrival_rise_ns = end_rises_on_rise ? end_on_rise_ns : end_on_fall_ns;
      line.arrival_fall_ns = end_rises_on_rise ? end_on_fall_ns : end_on_rise_ns;
    }
    run.sta.points.push_back(line);
  }
  return run;
}

std::vector<ct::PathDelayRow> flop_rows(double end_on_rise_ns, double end_on_fall_ns) {
  const ct::TimedPath path = flop_path(ct::PathLaunch::clock);
  const FlopRun run = flop_run(path, end_on_rise_ns, end_on_fall_ns);
  return ct::compare_path(path, flop_library(), {0.1}, {0.01}, run.spice, run.sta).rows;
}

}  // namespace

TEST(PathCheck, FlopRowsOfBothLaunchEdges) {
  const std::vector<ct::PathDelayRow> rows = flop_rows(1.05, 0.97);
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].input_edge, Edge::rise);
  EXPECT_EQ(rows[1].input_edge, Edge::rise);
  EXPECT_EQ(rows[0].launch_edge, Edge::rise);
  EXPECT_EQ(rows[1].launch_edge, Edge::fall);
  EXPECT_EQ(rows[0].output_edge, Edge::rise);
  EXPECT_EQ(rows[1].output_edge, Edge::fall);
  EXPECT_EQ(rows[0].launch_point, "u1/Q");
  EXPECT_NEAR(rows[0].error_pct(), 5.0, 1e-9);
  EXPECT_NEAR(rows[1].error_pct(), -3.0, 1e-9);
  EXPECT_EQ(ct::row_launch(rows[1]), "u1/Q fall");
  EXPECT_EQ(ct::row_launch(row(1.0, 1.0)), "input rise");
}

TEST(PathCheck, FlopRowsAtTheBoundOnBothSides) {
  const std::vector<ct::PathDelayRow> inside = flop_rows(1.0999, 0.9001);
  EXPECT_TRUE(inside[0].passed());
  EXPECT_TRUE(inside[1].passed());
  const std::vector<ct::PathDelayRow> past = flop_rows(1.1001, 0.8999);
  EXPECT_FALSE(past[0].passed());
  EXPECT_FALSE(past[1].passed());
}

TEST(PathCheck, WorstFlopRowInBothOrders) {
  EXPECT_EQ(ct::worst_path_row(flop_rows(1.04, 0.93)), 1u);
  EXPECT_EQ(ct::worst_path_row(flop_rows(1.07, 0.95)), 0u);
  const std::vector<ct::PathDelayRow> rows = flop_rows(1.04, 0.93);
  EXPECT_EQ(ct::worst_path_row({rows[1], rows[0]}), 0u);
}

TEST(PathCheck, ClearLaunchGivesOneRow) {
  const ct::TimedPath path = flop_path(ct::PathLaunch::clear);
  const FlopRun run = flop_run(path, 0, 0.96);
  const ct::PathResult result = ct::compare_path(path, flop_library(), {0.1}, {0.01}, run.spice, run.sta);
  ASSERT_EQ(result.rows.size(), 1u);
  EXPECT_EQ(result.rows[0].input_edge, Edge::fall);
  EXPECT_EQ(result.rows[0].launch_edge, Edge::fall);
  EXPECT_EQ(result.rows[0].output_edge, Edge::fall);
  EXPECT_NEAR(result.rows[0].error_pct(), -4.0, 1e-9);
  EXPECT_EQ(result.points.size(), path.points.size());
  EXPECT_EQ(result.estimates.size(), 1u);
}

TEST(PathCheck, FlopReportNamesTheLaunchingArc) {
  const ct::TimedPath path = flop_path(ct::PathLaunch::clock);
  const FlopRun run = flop_run(path, 1.12, 0.97);
  const ct::PathResult result = ct::compare_path(path, flop_library(), {0.1}, {0.01}, run.spice, run.sta);
  const std::string text = ct::path_report_text({result}, {}, "rc", "tt_025C_1v80", "command: test");
  for (const char* part :
       {"Path flop_chain (", "clk -> u4/D, launched by the clock of u1 (clock port clk, data port d)\n",
        "  stage u1 sky130_fd_sc_hd__dfrtp_4 CLK -> Q rising_edge non_unate (OpenSTA: Reg_Clk_to_Q; RESET_B -> Q "
        "disabled)\n",
        "input              u1/Q       output", "    u1/Q fall slew 0.1000 load 0.01000: u4/D fall 1.00000 / 0.97000\n",
        "Worst: +12.00% on flop_chain (u1/Q rise, slew 0.1000 ns, load 0.01000 pF) over 1 paths and 2 delays; 1 "
        "delays miss the bound.\n"})
    EXPECT_NE(text.find(part), std::string::npos) << part << "\n" << text;
  const std::string csv = ct::path_report_csv({result}, "rc", "tt_025C_1v80");
  EXPECT_NE(csv.find("flop_chain,rc,tt_025C_1v80,rise,rise,0.1,0.01,1,1.12,12.0000\n"), std::string::npos) << csv;
  EXPECT_NE(csv.find("flop_chain,rc,tt_025C_1v80,rise,fall,0.1,0.01,1,0.97,-3.0000\n"), std::string::npos) << csv;
}

TEST(PathCheck, ClearRecordsCarryTheClearedEdgeOnly) {
  const ct::TimedPath path = flop_path(ct::PathLaunch::clear);
  const std::string output =
      "CT slew_ns=0.1 load_pf=0.01 on_fall_1_ns=0.3 on_fall_2_ns=0.4 on_fall_3_ns=0.5 on_fall_4_ns=0.6 "
      "half_period_ns=2.2 window_doublings=0\n";
  const ct::PathSpiceRecords records =
      ct::read_path_records(ct::parse_ct_lines(output, ct::path_ct_keys(path), 1), path, {0.1}, {0.01}, "path.out");
  EXPECT_DOUBLE_EQ(ct::spice_arrival_ns(records, 3, Edge::fall, 0.1, 0.01), 0.6);
  expect_error([&] { ct::spice_arrival_ns(records, 3, Edge::rise, 0.1, 0.01); }, "no ngspice arrival on_rise_4_ns");
  expect_error(
      [&] {
        ct::read_path_records(ct::parse_ct_lines(replaced(output, "on_fall_1_ns=0.3", "on_fall_1_ns=-0.3"),
                                                 ct::path_ct_keys(path), 1),
                              path, {0.1}, {0.01}, "path.out");
      },
      "path.out: path flop_chain: point 1 (u1/Q) on u1/Q fall arrives at -0.3 ns");
}

TEST(PathCheck, ClearSettingsFromItsOwnGrid) {
  const auto [slews_ns, loads_pf] = ct::path_settings(flop_path(ct::PathLaunch::clear), flop_library());
  EXPECT_DOUBLE_EQ(slews_ns[0], (0.01 + 0.0230506) / 2);
  EXPECT_DOUBLE_EQ(slews_ns[1], (0.650743 + 1.5) / 2);
  ASSERT_EQ(loads_pf.size(), 2u);
}

TEST(PathCheck, CellWithoutDatabaseIsNotCharacterised) {
  const fs::path folder = ct::test::scratch("left_out_database");
  const std::string reason =
      ct::path_left_out_reason(two_cell_spec(), two_cell_module(), {"cell_one"}, {}, folder.string());
  EXPECT_EQ(reason, "path two: cell_two is not characterised in this kind and corner (no " + folder.string() +
                        "/cell_two.json)");
}

TEST(PathCheck, CellWithDatabaseButAbsentFails) {
  const fs::path folder = ct::test::scratch("left_out_present_database");
  ct::test::write_text(folder, "cell_two.json", "{}\n");
  expect_error([&] { ct::path_left_out_reason(two_cell_spec(), two_cell_module(), {"cell_one"}, {}, folder.string()); },
               "cell cell_two is not in the library and no present row of the pending list leaves it out, although " +
                   folder.string() + "/cell_two.json exists");
}

TEST(PathCheck, PresentRowBeforeMissingDatabase) {
  ct::LibertyPending pending;
  pending.cells["cell_two"] = "misses the 10% median by 12.3%";
  const std::string folder = ct::test::scratch("left_out_row").string();
  EXPECT_EQ(ct::path_left_out_reason(two_cell_spec(), two_cell_module(), {"cell_one"}, pending, folder),
            "path two: cell_two is left out (misses the 10% median by 12.3%)");
}

// ---------------------------------------------------------------------------
// Written tables against recorded ngspice delays
// ---------------------------------------------------------------------------

namespace {

const std::string recorded_base = CT_SOURCE_DIR "/tests/cases/paths/a21oi_chain4.rc.tt_025C_1v80";

struct RecordedDelay {
  Edge input_edge = Edge::rise;
  Edge output_edge = Edge::rise;
  double slew_ns = 0;
  double load_pf = 0;
  double spice_ns = 0;
};

double number_of(const std::string& field, const std::string& where) {
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(field, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used == 0 || used != field.size() || !std::isfinite(value))
    throw ct::Error(where + ": " + field + " is not a number");
  return value;
}

Edge edge_of(const std::string& field, const std::string& where) {
  if (field == "rise") return Edge::rise;
  if (field == "fall") return Edge::fall;
  throw ct::Error(where + ": " + field + " is not an edge");
}

std::vector<RecordedDelay> read_recorded_delays(const std::string& path) {
  std::istringstream lines(ct::test::read_text(path));
  std::vector<RecordedDelay> delays;
  std::string line;
  bool header_seen = false;
  for (std::size_t number = 1; std::getline(lines, line); ++number) {
    const std::string where = path + ":" + std::to_string(number);
    if (line.empty() || line[0] == '#') continue;
    if (!header_seen) {
      if (line != "input_edge,output_edge,slew_ns,load_pf,spice_ns") throw ct::Error(where + ": unexpected header");
      header_seen = true;
      continue;
    }
    std::vector<std::string> fields;
    std::istringstream cells(line);
    for (std::string field; std::getline(cells, field, ',');) fields.push_back(field);
    if (fields.size() != 5) throw ct::Error(where + ": expected 5 fields");
    delays.push_back({edge_of(fields[0], where), edge_of(fields[1], where), number_of(fields[2], where),
                      number_of(fields[3], where), number_of(fields[4], where)});
  }
  if (delays.empty()) throw ct::Error(path + ": no delays");
  return delays;
}

std::map<std::string, ct::KitCell> recorded_library() {
  const ct::KitLiberty liberty(recorded_base + ".lib", ct::LibertyOrigin::written);
  std::map<std::string, ct::KitCell> library;
  for (const std::string& cell : liberty.cell_names()) library.emplace(cell, liberty.cell(cell));
  return library;
}

ct::TimedPath recorded_path(const std::map<std::string, ct::KitCell>& library) {
  const ct::PathSpec spec = ct::read_path_set(CT_SOURCE_DIR "/tests/cases/paths/paths.toml").path("a21oi_chain4");
  return ct::build_timed_path(spec, ct::read_structural_verilog(spec.verilog_path), library);
}

// The recorded ngspice delays against the own lookups of `library`, one row
// each. The own lookups stand for OpenSTA, which reads the same tables alike.
ct::PathResult gated(const std::map<std::string, ct::KitCell>& library) {
  ct::PathResult result;
  result.path = recorded_path(library);
  for (const RecordedDelay& delay : read_recorded_delays(recorded_base + ".csv")) {
    ct::PathDelayRow row;
    row.path = result.path.spec.name;
    row.input_edge = row.launch_edge = delay.input_edge;
    row.output_edge = delay.output_edge;
    row.slew_ns = delay.slew_ns;
    row.load_pf = delay.load_pf;
    row.spice_ns = delay.spice_ns;
    row.sta_ns = ct::estimate_path(result.path, library, delay.input_edge, delay.slew_ns, delay.load_pf).arrival_ns;
    result.rows.push_back(row);
  }
  return result;
}

std::size_t misses_of(const ct::PathResult& result) {
  std::size_t missed = 0;
  for (const ct::PathDelayRow& row : result.rows) missed += row.passed() ? 0 : 1;
  return missed;
}

std::string rows_text(const ct::PathResult& result) {
  std::string text;
  for (const ct::PathDelayRow& row : result.rows)
    text += fmt::format("  {} slew {} load {}: ngspice {:.5f} own {:.5f} {:+.2f}%\n", ct::edge_name(row.input_edge),
                        row.slew_ns, row.load_pf, row.spice_ns, row.sta_ns, row.error_pct());
  return text;
}

}  // namespace

TEST(PathGate, RecordedDelaysAreThoseOfThePath) {
  const std::map<std::string, ct::KitCell> library = recorded_library();
  const ct::TimedPath path = recorded_path(library);
  const auto [slews_ns, loads_pf] = ct::path_settings(path, library);
  const std::vector<RecordedDelay> delays = read_recorded_delays(recorded_base + ".csv");
  ASSERT_EQ(delays.size(), slews_ns.size() * loads_pf.size() * 2);
  for (double slew_ns : slews_ns)
    for (double load_pf : loads_pf)
      for (Edge input_edge : {Edge::rise, Edge::fall}) {
        std::size_t found = 0;
        for (const RecordedDelay& delay : delays)
          if (delay.input_edge == input_edge && ct::same_setting(delay.slew_ns, slew_ns) &&
              ct::same_setting(delay.load_pf, load_pf)) {
            ++found;
            EXPECT_EQ(delay.output_edge, path.edge_at(path.points.back(), input_edge));
          }
        EXPECT_EQ(found, 1u) << ct::edge_name(input_edge) << " slew " << slew_ns << " load " << load_pf;
      }
}

TEST(PathGate, WrittenTablesPassTenPercent) {
  const ct::PathResult result = gated(recorded_library());
  EXPECT_EQ(misses_of(result), 0u) << rows_text(result);
  EXPECT_NO_THROW(ct::check_path_results({result}));
}

TEST(PathGate, DoubledDelayTablesFailTenPercent) {
  std::map<std::string, ct::KitCell> library = recorded_library();
  for (auto& [name, cell] : library)
    for (ct::PinModel& pin : cell.pins)
      for (ct::TimingGroup& group : pin.timing)
        for (const char* table : {"cell_rise", "cell_fall"})
          for (double& value : group.tables.at(table).values) value *= 2;
  const ct::PathResult result = gated(library);
  EXPECT_EQ(misses_of(result), result.rows.size()) << rows_text(result);
  expect_error([&] { ct::check_path_results({result}); }, "miss the 10% bound");
}

// The swap moves input rise at the smaller slew and load by only -6.6%, so
// one of the eight delays stays within the bound. The run fails on the other seven.
TEST(PathGate, SwappedDelayTablesFailTenPercent) {
  std::map<std::string, ct::KitCell> library = recorded_library();
  for (auto& [name, cell] : library)
    for (ct::PinModel& pin : cell.pins)
      for (ct::TimingGroup& group : pin.timing) std::swap(group.tables.at("cell_rise"), group.tables.at("cell_fall"));
  const ct::PathResult result = gated(library);
  EXPECT_EQ(misses_of(result), 7u) << rows_text(result);
  expect_error([&] { ct::check_path_results({result}); }, "miss the 10% bound");
}

// ---------------------------------------------------------------------------
// celltiming paths with stand-ins for ngspice and OpenSTA
// ---------------------------------------------------------------------------

namespace {

std::string executable(const fs::path& folder, const std::string& name, const std::string& text) {
  const std::string path = ct::test::write_text(folder, name, text);
  fs::permissions(path, fs::perms::owner_exec, fs::perm_options::add);
  return path;
}

// celltiming paths on a21oi_chain4 with the recorded library. The stand-ins
// print the own lookups' arrival at every point times sta_scale, so every
// path delay agrees with ngspice, and the own lookups differ from sta by the
// scale alone. Given pending rows, they go to signoff/pending beside two
// configurations: made_rc, whose lib is the recorded library, and
// made_plain, whose lib is a plain library of the same corner. A library
// other than the recorded one stands in its place, for made_rc too.
ct::CommandResult run_paths_with_stand_ins(const std::string& name, double sta_scale,
                                           const std::string& pending_rows = "",
                                           const std::string& liberty = recorded_base + ".lib") {
  const fs::path folder = ct::test::scratch(name);
  const std::map<std::string, ct::KitCell> library = recorded_library();
  const ct::TimedPath path = recorded_path(library);
  const auto [slews_ns, loads_pf] = ct::path_settings(path, library);
  if (path.points.size() != path.stages.size()) throw ct::Error("a21oi_chain4: one point a stage expected");

  // Arrivals of every point by launch edge
  std::string spice_output;
  std::string sta_output;
  for (const ct::PathStage& stage : path.stages)
    sta_output += fmt::format("CTSTA arc instance={} from={} to={} type=combinational condition={}\n", stage.instance,
                              stage.input_pin, stage.output_pin, ct::sta_condition(stage.when));
  for (double slew_ns : slews_ns)
    for (double load_pf : loads_pf) {
      std::map<Edge, std::vector<double>> arrivals_ns;
      std::map<Edge, std::vector<double>> transitions_ns;
      for (Edge launch_edge : {Edge::rise, Edge::fall}) {
        double arrival_ns = 0;
        for (const ct::StageLookup& stage : ct::estimate_path(path, library, launch_edge, slew_ns, load_pf).stages) {
          arrival_ns += stage.delay_ns;
          arrivals_ns[launch_edge].push_back(sta_scale * arrival_ns);
          transitions_ns[launch_edge].push_back(stage.output_slew_ns);
        }
      }

      spice_output += fmt::format("CT slew_ns={} load_pf={}", slew_ns, load_pf);
      for (std::size_t index = 0; index < path.points.size(); ++index)
        for (Edge launch_edge : {Edge::rise, Edge::fall})
          spice_output +=
              fmt::format(" on_{}_{}_ns={}", ct::edge_name(launch_edge), index + 1, arrivals_ns[launch_edge][index]);
      spice_output += " half_period_ns=3 window_doublings=0\n";

      for (std::size_t index = 0; index < path.points.size(); ++index) {
        const ct::PathPoint& point = path.points[index];
        const Edge rising = point.edge_on_rise == Edge::rise ? Edge::rise : Edge::fall;
        const Edge falling = ct::opposite(rising);
        sta_output += fmt::format(
            "CTSTA point slew_ns={} load_pf={} pin={} arrival_rise_ns={} arrival_fall_ns={} slew_rise_ns={} "
            "slew_fall_ns={}\n",
            slew_ns, load_pf, point.pin, arrivals_ns[rising][index], arrivals_ns[falling][index],
            transitions_ns[rising][index], transitions_ns[falling][index]);
      }
      for (Edge input_edge : {Edge::rise, Edge::fall})
        sta_output += fmt::format("CTSTA path slew_ns={} load_pf={} input_edge={} arrival_ns={}\n", slew_ns, load_pf,
                                  ct::edge_name(input_edge), arrivals_ns[input_edge].back());
    }

  // Stand-ins, control file and netlist
  const std::string spice_file = ct::test::write_text(folder, "ngspice_output.txt", spice_output);
  const std::string sta_file = ct::test::write_text(folder, "sta_output.txt", sta_output);
  const std::string ngspice = executable(folder, "ngspice",
                                         "#!/bin/sh\n"
                                         "if [ \"$1\" = --version ]; then echo 'ngspice-42 stand-in'; exit 0; fi\n"
                                         "cat " + ct::shell_quoted(spice_file) + "\n");
  const std::string sta = executable(folder, "sta", "#!/bin/sh\ncat " + ct::shell_quoted(sta_file) + "\n");
  const std::string simulator =
      ct::test::write_text(folder, "simulator.toml", "[simulator]\ncommand = \"" + ngspice + "\"\n");
  const fs::path build = folder / "build";
  fs::create_directories(build / "netlists");
  ct::test::write_text(build / "netlists", "sky130_fd_sc_hd__a21oi_2.rc.spice",
                       ".subckt sky130_fd_sc_hd__a21oi_2 A1 A2 B1 VGND VNB VPB VPWR Y\n.ends\n");

  std::string pending_option;
  if (!pending_rows.empty()) {
    const fs::path signoff = folder / "signoff";
    fs::create_directories(signoff);
    for (const auto& [configuration, lib, netlist] :
         {std::tuple{"made_rc", liberty, std::string("netlist = \"build/netlists/{cell}.rc.spice\"\n")},
          std::tuple{"made_plain", (build / "lib/plain/tt_025C_1v80.lib").string(), std::string()}})
      ct::test::write_text(signoff, std::string(configuration) + ".toml",
                           "[[corner]]\nname = \"tt_025C_1v80\"\nlib = [\"" + lib + "\"]\n\n[library]\n" + netlist);
    pending_option = " --pending " + ct::shell_quoted(ct::test::write_text(signoff, "pending", pending_rows));
  }

  return ct::run_command("cd " + ct::shell_quoted(CT_SOURCE_DIR) + " && " + ct::shell_quoted(CT_CELLTIMING) +
                         " paths --kind rc --corner tt_025C_1v80 --liberty " +
                         ct::shell_quoted(liberty) + pending_option + " --path a21oi_chain4 --build " +
                         ct::shell_quoted(build.string()) + " --sta " + ct::shell_quoted(sta) +
                         " -j 1 spec/defaults.toml " + ct::shell_quoted(simulator));
}

std::size_t count_of(const std::string& text, const std::string& part) {
  std::size_t found = 0;
  for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++found;
  return found;
}

}  // namespace

// 1/1.0099 and 1.0099 put the own lookups 0.98% above and below sta
TEST(PathCommand, EstimateInsideBoundExitsZero) {
  for (double sta_scale : {1 / 1.0099, 1.0099}) {
    const ct::CommandResult run = run_paths_with_stand_ins(fmt::format("inside_{}", sta_scale), sta_scale);
    EXPECT_EQ(run.exit_code, 0) << run.output;
    EXPECT_NE(run.output.find("celltiming paths: rc tt_025C_1v80: 1 paths, 8 delays, worst +0.00%"),
              std::string::npos)
        << run.output;
  }
}

// 1/1.0101 and 1.0102 put the own lookups 1.01% above and below sta at
// every delay, and the path delays agree with ngspice
TEST(PathCommand, EstimatePastBoundExitsOneNamingThePath) {
  const std::string first = "celltiming: error: timed paths miss the 10% bound or the own lookups disagree with sta:\n"
                            "  a21oi_chain4 input rise slew 0.0165253 ns load 0.00088011 pF: own lookups 0.315076 ns";
  for (const auto& [sta_scale, difference] : {std::pair{1 / 1.0101, "+1.010% (bound 1%)\n"},
                                              std::pair{1.0102, "-1.010% (bound 1%)\n"}}) {
    const ct::CommandResult run = run_paths_with_stand_ins(fmt::format("past_{}", sta_scale), sta_scale);
    EXPECT_EQ(run.exit_code, 1) << run.output;
    EXPECT_NE(run.output.find(first), std::string::npos) << run.output;
    EXPECT_EQ(count_of(run.output + "\n", difference), 8u) << run.output;
    EXPECT_EQ(count_of(run.output, "pF: ngspice "), 0u) << run.output;
  }
}

// A present row applies only to the library that its configuration writes.
// The timed library lacks a21oi_2, as a merge that left it out writes it:
// the rc row leaves the path out, and the plain row excuses nothing.
TEST(PathCommand, RowsApplyToTheLibraryOfTheirConfiguration) {
  const std::string without_a21oi = CT_SOURCE_DIR "/tests/cases/liberty/writer_dfrtp_4.lib";
  const std::string rc_row = "made_rc:liberty:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/present  rc median 10.01%\n";
  const std::string plain_row = "made_plain:liberty:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/present  plain median\n";
  for (const auto& [name, rows] : {std::pair{"rc_first", rc_row + plain_row}, std::pair{"plain_first", plain_row + rc_row}}) {
    const ct::CommandResult run = run_paths_with_stand_ins(std::string("rows_") + name, 1.0, rows, without_a21oi);
    EXPECT_EQ(run.exit_code, 1) << run.output;
    EXPECT_NE(run.output.find("path a21oi_chain4: sky130_fd_sc_hd__a21oi_2 is left out (rc median 10.01%)"),
              std::string::npos)
        << run.output;
  }
  const ct::CommandResult run = run_paths_with_stand_ins("rows_plain_only", 1.0, plain_row, without_a21oi);
  EXPECT_EQ(run.exit_code, 1) << run.output;
  EXPECT_NE(run.output.find("cell sky130_fd_sc_hd__a21oi_2 is not in the library and no present row"),
            std::string::npos)
      << run.output;
}

TEST(PathCommand, UnknownConfigurationNameFails) {
  const ct::CommandResult run = run_paths_with_stand_ins(
      "rows_unknown", 1.0, "made_typo:liberty:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/present  why\n");
  EXPECT_EQ(run.exit_code, 1) << run.output;
  EXPECT_NE(run.output.find("no signoff configuration"), std::string::npos) << run.output;
}

// A corner left out whole times nothing and exits 0; the plain kind's
// corner row leaves the rc run alone
TEST(PathCommand, CornerRowOfTheTimedLibraryTimesNothing) {
  ct::CommandResult run =
      run_paths_with_stand_ins("corner_rc", 1.0, "made_rc:liberty:tt_025C_1v80/present  no cell passes\n");
  EXPECT_EQ(run.exit_code, 0) << run.output;
  EXPECT_NE(run.output.find("no path timed: corner tt_025C_1v80 is left out by made_rc:liberty:tt_025C_1v80/present "
                            "(no cell passes)"),
            std::string::npos)
      << run.output;
  run = run_paths_with_stand_ins("corner_plain", 1.0, "made_plain:liberty:tt_025C_1v80/present  no cell passes\n");
  EXPECT_EQ(run.exit_code, 0) << run.output;
  EXPECT_NE(run.output.find("celltiming paths: rc tt_025C_1v80: 1 paths, 8 delays"), std::string::npos)
      << run.output;
}
