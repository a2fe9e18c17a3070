// ---------------------------------------------------------------------------
// cell_model_test.cpp - timing groups built from measured states
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <functional>

#include "flow/cell_model.h"
#include "logic/arcs.h"
#include "logic/function.h"
#include "logic/sequential_arcs.h"
#include "spec/cell_spec.h"
#include "test_support.h"

namespace {

ct::CellSpec a21oi_spec() {
  ct::CellSpec spec;
  spec.name = "sky130_fd_sc_hd__a21oi_2";
  spec.pg_pins = {{"VPWR", "primary_power"}, {"VGND", "primary_ground"}, {"VPB", "nwell"}, {"VNB", "pwell"}};
  spec.pins = {{"A1", "input", ""}, {"A2", "input", ""}, {"B1", "input", ""},
               {"Y", "output", "(!A1&!B1) | (!A2&!B1)"}};
  return spec;
}

ct::Grid small_grid() { return {{0.01, 0.1, 1.5}, {0.0005, 0.01, 0.128}}; }

// Tables whose every entry is `base` plus a distinct offset per entry
std::map<std::string, ct::Table2D> tables_of(double base) {
  std::map<std::string, ct::Table2D> tables;
  const ct::Grid grid = small_grid();
  for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
    ct::Table2D table{grid.input_transition_ns, grid.output_load_pf, {}};
    for (std::size_t entry = 0; entry < 9; ++entry) table.values.push_back(base + 0.001 * entry);
    tables[name] = table;
  }
  return tables;
}

struct Built {
  std::vector<ct::ArcGroup> groups;
  std::vector<ct::LoadDelayTables> measured;
  std::map<std::pair<std::string, std::string>, ct::Grid> grids;
};

Built a21oi_measured() {
  Built built;
  built.groups = ct::enumerate_arcs("Y", ct::Function("(!A1&!B1) | (!A2&!B1)"), {"A1", "A2", "B1"});
  double base = 0.1;
  for (const auto& group : built.groups)
    for (const auto& state : group.states) {
      built.measured.push_back({state, tables_of(base), "hash", false});
      base += 0.1;
    }
  for (const char* related : {"A1", "A2", "B1"}) built.grids[{related, "Y"}] = small_grid();
  return built;
}

const ct::PinModel& pin_named(const ct::CellModel& model, const std::string& name) {
  for (const auto& pin : model.pins)
    if (pin.name == name) return pin;
  throw ct::Error("no pin " + name);
}

}  // namespace

TEST(CellModel, A21oiGroupsAndConditions) {
  Built built = a21oi_measured();
  std::vector<ct::StateRecord> states;
  const ct::CellModel model =
      ct::build_cell_model(a21oi_spec(), 8.7584, built.groups, built.measured, built.grids, states);
  EXPECT_EQ(states.size(), 5u);
  const ct::PinModel& y = pin_named(model, "Y");
  // Three unconditional groups and five conditional ones
  int unconditional = 0, conditional = 0;
  for (const auto& timing : y.timing) (timing.when.empty() ? unconditional : conditional)++;
  EXPECT_EQ(unconditional, 3);
  EXPECT_EQ(conditional, 5);
  // B1's states were measured at bases 0.3, 0.4, 0.5: its unconditional table is the last
  for (const auto& timing : y.timing) {
    if (timing.related_pin == "B1" && timing.when.empty()) {
      EXPECT_DOUBLE_EQ(timing.tables.at("cell_fall").at(2, 2), 0.5 + 0.008);
    }
  }
  EXPECT_DOUBLE_EQ(y.max_capacitance_pf, 0.128);
  EXPECT_DOUBLE_EQ(y.max_transition_ns, 1.5);
  EXPECT_DOUBLE_EQ(pin_named(model, "B1").max_transition_ns, 1.5);
  EXPECT_EQ(y.related_power_pin, "VPWR");
  EXPECT_EQ(y.related_ground_pin, "VGND");
}

TEST(CellModel, SlowestStateFirstOrLastGivesSameTable) {
  Built built = a21oi_measured();
  // Swap B1's first and last measured states: the unconditional table stays the slowest
  std::swap(built.measured[2].tables, built.measured[4].tables);
  std::vector<ct::StateRecord> states;
  const ct::CellModel model =
      ct::build_cell_model(a21oi_spec(), 8.7584, built.groups, built.measured, built.grids, states);
  for (const auto& timing : pin_named(model, "Y").timing) {
    if (timing.related_pin == "B1" && timing.when.empty()) {
      EXPECT_DOUBLE_EQ(timing.tables.at("cell_fall").at(0, 0), 0.5);
    }
  }
}

TEST(CellModel, StatesOutOfOrderFail) {
  Built built = a21oi_measured();
  std::swap(built.measured[0], built.measured[1]);
  std::vector<ct::StateRecord> states;
  EXPECT_THROW(ct::build_cell_model(a21oi_spec(), 8.7584, built.groups, built.measured, built.grids, states),
               ct::Error);
}

TEST(CellModel, MissingStateFails) {
  Built built = a21oi_measured();
  built.measured.pop_back();
  std::vector<ct::StateRecord> states;
  EXPECT_THROW(ct::build_cell_model(a21oi_spec(), 8.7584, built.groups, built.measured, built.grids, states),
               ct::Error);
}

// Two states of one group whose delays cross: the first is slower at the
// smallest slew and load, the second at the largest. The unconditional
// group takes each entry from its slower state, with that state's
// transition, whichever order the states are measured in.
namespace {

ct::CellSpec spec_of(const std::string& cell) {
  return ct::read_cell_spec({std::string(CT_SOURCE_DIR) + "/spec/cells/sky130_fd_sc_hd__" + cell + ".toml"});
}

std::map<std::string, ct::Table2D> crossing_tables(bool first) {
  std::map<std::string, ct::Table2D> tables = tables_of(0.2);
  for (const char* delay : {"cell_rise", "cell_fall"}) {
    ct::Table2D& table = tables[delay];
    table.values[0] = first ? 0.150 : 0.120;  // (0, 0)
    table.values[8] = first ? 0.400 : 0.450;  // (2, 2)
  }
  for (const char* transition : {"rise_transition", "fall_transition"}) {
    ct::Table2D& table = tables[transition];
    table.values[0] = first ? 0.031 : 0.032;
    table.values[8] = first ? 0.501 : 0.502;
  }
  return tables;
}

// Every group of a project cell with the tables `tables_for` gives each state
Built measured_from_spec(
    const ct::CellSpec& spec,
    const std::function<std::map<std::string, ct::Table2D>(const ct::ArcGroup&, std::size_t)>& tables_for) {
  Built built;
  for (const auto& pin : spec.pins)
    if (pin.direction == "output")
      for (const auto& group : ct::enumerate_arcs(pin.name, ct::Function(pin.function), spec.input_pins())) {
        built.groups.push_back(group);
        built.grids[{group.related_pin, group.output_pin}] = small_grid();
        for (std::size_t index = 0; index < group.states.size(); ++index)
          built.measured.push_back({group.states[index], tables_for(group, index), "hash", false});
      }
  return built;
}

struct Crossing {
  double delay_00, delay_22, transition_00, transition_22;
};

// Builds `cell` with the crossing tables on the two states of the group
// `output` <- `related` of `sense`, in the given order
Crossing unconditional_of(const std::string& cell, const std::string& output, const std::string& related,
                          ct::TimingSense sense, bool swapped) {
  const ct::CellSpec spec = spec_of(cell);
  const Built built = measured_from_spec(spec, [&](const ct::ArcGroup& group, std::size_t index) {
    const bool chosen = group.output_pin == output && group.related_pin == related && group.sense == sense;
    if (chosen && group.states.size() != 2) throw ct::Error("the chosen group has not two states");
    return chosen ? crossing_tables((index == 0) != swapped) : tables_of(0.1);
  });
  std::vector<ct::StateRecord> states;
  const ct::CellModel model = ct::build_cell_model(spec, 10.0, built.groups, built.measured, built.grids, states);
  for (const auto& timing : pin_named(model, output).timing)
    if (timing.related_pin == related && timing.when.empty() && timing.timing_sense == sense) {
      // Both senses make a cell_rise table
      const ct::Table2D& delay = timing.tables.at("cell_rise");
      const ct::Table2D& transition = timing.tables.at("rise_transition");
      return {delay.at(0, 0), delay.at(2, 2), transition.at(0, 0), transition.at(2, 2)};
    }
  throw ct::Error("no unconditional group");
}

}  // namespace

TEST(CellModel, Mux2DataInputSlowestStateInBothOrders) {
  for (bool swapped : {false, true}) {
    const Crossing got = unconditional_of("mux2_8", "X", "A0", ct::TimingSense::positive_unate, swapped);
    EXPECT_DOUBLE_EQ(got.delay_00, 0.150) << swapped;       // first state's
    EXPECT_DOUBLE_EQ(got.transition_00, 0.031) << swapped;  // from the same state
    EXPECT_DOUBLE_EQ(got.delay_22, 0.450) << swapped;       // second state's
    EXPECT_DOUBLE_EQ(got.transition_22, 0.502) << swapped;
  }
}

TEST(CellModel, FullAdderSumSlowestStateInBothOrders) {
  for (bool swapped : {false, true}) {
    const Crossing got = unconditional_of("fa_1", "SUM", "A", ct::TimingSense::negative_unate, swapped);
    EXPECT_DOUBLE_EQ(got.delay_00, 0.150) << swapped;
    EXPECT_DOUBLE_EQ(got.transition_00, 0.031) << swapped;
    EXPECT_DOUBLE_EQ(got.delay_22, 0.450) << swapped;
    EXPECT_DOUBLE_EQ(got.transition_22, 0.502) << swapped;
  }
}

TEST(CellModel, FullAdderHasBothOutputsWithTheirGroups) {
  const ct::CellSpec spec = spec_of("fa_1");
  const Built built =
      measured_from_spec(spec, [](const ct::ArcGroup&, std::size_t) { return tables_of(0.1); });
  std::vector<ct::StateRecord> states;
  const ct::CellModel model = ct::build_cell_model(spec, 20.0, built.groups, built.measured, built.grids, states);
  EXPECT_EQ(states.size(), 18u);
  // COUT: 3 unconditional + 6 conditional; SUM: 6 unconditional + 12 conditional
  EXPECT_EQ(pin_named(model, "COUT").timing.size(), 9u);
  EXPECT_EQ(pin_named(model, "SUM").timing.size(), 18u);
}

// Input capacitance from the searches, rise and fall apart
namespace {

ct::PinCapacitanceRecord search_of(const std::string& pin, double rise_pf, double fall_pf) {
  ct::PinCapacitanceRecord search;
  search.pin = pin;
  search.rise.capacitance_pf = rise_pf;
  search.fall.capacitance_pf = fall_pf;
  return search;
}

}  // namespace

TEST(CellModel, InputCapacitanceRiseFallAndMean) {
  Built built = a21oi_measured();
  std::vector<ct::StateRecord> states;
  ct::CellModel model = ct::build_cell_model(a21oi_spec(), 8.7584, built.groups, built.measured, built.grids, states);
  ct::set_input_capacitance(model, {search_of("B1", 0.0024, 0.0020), search_of("A1", 0.0016, 0.0018),
                                    search_of("A2", 0.0017, 0.0015)});
  EXPECT_DOUBLE_EQ(pin_named(model, "A1").rise_capacitance_pf, 0.0016);
  EXPECT_DOUBLE_EQ(pin_named(model, "A1").fall_capacitance_pf, 0.0018);
  EXPECT_DOUBLE_EQ(pin_named(model, "A1").capacitance_pf, 0.0017);
  EXPECT_DOUBLE_EQ(pin_named(model, "B1").capacitance_pf, 0.0022);
  EXPECT_DOUBLE_EQ(pin_named(model, "Y").capacitance_pf, 0);
}

TEST(CellModel, InputCapacitanceFaultsFail) {
  Built built = a21oi_measured();
  std::vector<ct::StateRecord> states;
  const ct::CellModel model =
      ct::build_cell_model(a21oi_spec(), 8.7584, built.groups, built.measured, built.grids, states);
  const auto a1 = search_of("A1", 0.0016, 0.0018), a2 = search_of("A2", 0.0017, 0.0015),
             b1 = search_of("B1", 0.0024, 0.0020);
  for (const auto& searches : std::vector<std::vector<ct::PinCapacitanceRecord>>{
           {a1, a2},                              // B1 missing
           {a1, a2, b1, a1},                      // A1 twice
           {a1, a2, b1, search_of("Y", 0.001, 0.001)}}) {  // an output
    ct::CellModel copy = model;
    EXPECT_THROW(ct::set_input_capacitance(copy, searches), ct::Error) << searches.size();
  }
}

namespace {

// dfrtp_4 from its control file, with made-up tables for its two arcs
struct BuiltFlop {
  ct::CellSpec spec;
  std::vector<ct::ArcGroup> groups;
  std::vector<ct::LoadDelayTables> measured;
  std::map<std::pair<std::string, std::string>, ct::Grid> grids;
};

BuiltFlop dfrtp_4_measured() {
  BuiltFlop built;
  built.spec = spec_of("dfrtp_4");
  const ct::Function output("IQ"), next_state("D"), clear("!RESET_B");
  built.groups = ct::enumerate_sequential_arcs("Q", output, {"CLK", &next_state, &clear}, {"CLK", "D", "RESET_B"});
  double base = 0.3;
  for (const auto& group : built.groups)
    for (const auto& state : group.states) {
      std::map<std::string, ct::Table2D> tables = tables_of(base);
      if (state.timing_type == "clear") {
        tables.erase("cell_rise");
        tables.erase("rise_transition");
      }
      built.measured.push_back({state, tables, "hash", false});
      base += 0.1;
    }
  built.grids[{"CLK", "Q"}] = small_grid();
  built.grids[{"RESET_B", "Q"}] = {{0.01, 0.2}, {0.0005, 0.01}};
  return built;
}

}  // namespace

TEST(CellModel, FlopArcsWithoutConditionsAndItsFfGroup) {
  const BuiltFlop built = dfrtp_4_measured();
  std::vector<ct::StateRecord> states;
  const ct::CellModel model = ct::build_cell_model(built.spec, 28.7776, built.groups, built.measured, built.grids, states);
  ASSERT_TRUE(model.has_ff);
  EXPECT_EQ(model.ff.clocked_on, "CLK");
  EXPECT_EQ(model.ff.next_state, "D");
  EXPECT_EQ(model.ff.clear, "!RESET_B");
  EXPECT_TRUE(pin_named(model, "CLK").clock);
  EXPECT_FALSE(pin_named(model, "D").clock);
  // The held RESET_B of the clock arc is no condition: one group per arc
  const ct::PinModel& q = pin_named(model, "Q");
  ASSERT_EQ(q.timing.size(), 2u);
  EXPECT_EQ(q.timing[0].related_pin, "CLK");
  EXPECT_EQ(q.timing[0].timing_type, "rising_edge");
  EXPECT_EQ(q.timing[0].timing_sense, ct::TimingSense::non_unate);
  EXPECT_TRUE(q.timing[0].when.empty());
  EXPECT_EQ(q.timing[0].tables.size(), 4u);
  EXPECT_EQ(q.timing[1].related_pin, "RESET_B");
  EXPECT_EQ(q.timing[1].timing_type, "clear");
  EXPECT_EQ(q.timing[1].timing_sense, ct::TimingSense::positive_unate);
  EXPECT_EQ(q.timing[1].tables.size(), 2u);
  EXPECT_DOUBLE_EQ(q.max_capacitance_pf, 0.128);
  // D drives no arc and takes the largest slew of the cell's grids; RESET_B its own
  EXPECT_DOUBLE_EQ(pin_named(model, "D").max_transition_ns, 1.5);
  EXPECT_DOUBLE_EQ(pin_named(model, "RESET_B").max_transition_ns, 0.2);
  EXPECT_DOUBLE_EQ(pin_named(model, "CLK").max_transition_ns, 1.5);
  ASSERT_EQ(states.size(), 2u);
  EXPECT_EQ(states[0].timing_type, "rising_edge");
  EXPECT_EQ(states[1].timing_type, "clear");
}

// Constraint tables become one setup_rising and one hold_rising group on D,
// each with both data edges; a missed table, one on no input pin and one
// given twice fail
TEST(CellModel, ConstraintGroupsFromTheirTables) {
  ct::CellModel model;
  model.name = "sky130_fd_sc_hd__dfrtp_4";
  for (const char* name : {"CLK", "D"}) {
    ct::PinModel pin;
    pin.name = name;
    pin.direction = "input";
    model.pins.push_back(pin);
  }
  ct::PinModel output;
  output.name = "Q";
  output.direction = "output";
  model.pins.push_back(output);
  auto table = [](const char* timing_type, const char* constraint, double value) {
    ct::ConstraintTableRecord record;
    record.pin = "D";
    record.related_pin = "CLK";
    record.timing_type = timing_type;
    record.constraint = constraint;
    record.table = {{0.01, 0.5}, {0.01, 0.5}, {value, value + 0.1, value + 0.2, value + 0.3}};
    return record;
  };
  const std::vector<ct::ConstraintTableRecord> tables = {
      table("setup_rising", "rise_constraint", 0.06), table("setup_rising", "fall_constraint", 0.1),
      table("hold_rising", "rise_constraint", -0.03), table("hold_rising", "fall_constraint", -0.04)};
  ct::CellModel written = model;
  ct::set_constraint_groups(written, tables);
  const ct::PinModel& d = written.pins[1];
  ASSERT_EQ(d.timing.size(), 2u);
  EXPECT_EQ(d.timing[0].timing_type, "setup_rising");
  EXPECT_EQ(d.timing[0].related_pin, "CLK");
  EXPECT_DOUBLE_EQ(d.timing[0].tables.at("fall_constraint").values[0], 0.1);
  EXPECT_DOUBLE_EQ(d.timing[1].tables.at("rise_constraint").values[3], -0.03 + 0.3);
  EXPECT_TRUE(written.pins[0].timing.empty());

  std::vector<ct::ConstraintTableRecord> missed = tables;
  missed[2].missed = true;
  missed[2].miss = "the judging pair (0.3, 0.2) ns misses by 5.01 ps";
  ct::CellModel again = model;
  ct::test::expect_error([&] { ct::set_constraint_groups(again, missed); }, "missed, so it is not written");
  std::vector<ct::ConstraintTableRecord> on_output = {table("setup_rising", "rise_constraint", 0.06)};
  on_output[0].pin = "Q";
  again = model;
  ct::test::expect_error([&] { ct::set_constraint_groups(again, on_output); }, "no input pin Q");
  again = model;
  ct::test::expect_error([&] { ct::set_constraint_groups(again, {tables[0], tables[0]}); }, "given twice");
}
