// ---------------------------------------------------------------------------
// slowest_pick_test.cpp - entry-wise slowest side state
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <vector>

#include "core/types.h"
#include "measure/slowest.h"

namespace {

// 1 x 2 grid: input_net_transition 0.01 ns, loads 0.001 and 0.01 pF
ct::Table2D table_of(std::vector<double> values) {
  ct::Table2D table;
  table.index_1 = {0.01};
  table.index_2 = {0.001, 0.01};
  table.values = values;
  return table;
}

ct::StateTables state_of(std::vector<double> cell_rise_ns, std::vector<double> rise_transition_ns,
                         std::vector<double> cell_fall_ns, std::vector<double> fall_transition_ns) {
  return {{"cell_rise", table_of(cell_rise_ns)},
          {"rise_transition", table_of(rise_transition_ns)},
          {"cell_fall", table_of(cell_fall_ns)},
          {"fall_transition", table_of(fall_transition_ns)}};
}

}  // namespace

TEST(SlowestPick, EachEntryFromItsSlowestState) {
  // state 0 slower at load 0, state 1 slower at load 1, for both edges
  std::vector<ct::StateTables> states = {
      state_of({0.30, 0.40}, {0.11, 0.12}, {0.20, 0.50}, {0.21, 0.22}),
      state_of({0.25, 0.45}, {0.31, 0.32}, {0.15, 0.55}, {0.41, 0.42})};
  ct::SlowestTables slowest = ct::pick_slowest(states);
  EXPECT_EQ(slowest.tables.at("cell_rise").values, (std::vector<double>{0.30, 0.45}));
  EXPECT_EQ(slowest.tables.at("rise_transition").values, (std::vector<double>{0.11, 0.32}));
  EXPECT_EQ(slowest.tables.at("cell_fall").values, (std::vector<double>{0.20, 0.55}));
  EXPECT_EQ(slowest.tables.at("fall_transition").values, (std::vector<double>{0.21, 0.42}));
  EXPECT_EQ(slowest.winning_state.at("cell_rise"), (std::vector<std::size_t>{0, 1}));
  EXPECT_EQ(slowest.winning_state.at("cell_fall"), (std::vector<std::size_t>{0, 1}));
  EXPECT_EQ(slowest.tables.at("cell_rise").index_2, (std::vector<double>{0.001, 0.01}));
}

TEST(SlowestPick, StatesInOtherOrder) {
  std::vector<ct::StateTables> states = {
      state_of({0.25, 0.45}, {0.31, 0.32}, {0.15, 0.55}, {0.41, 0.42}),
      state_of({0.30, 0.40}, {0.11, 0.12}, {0.20, 0.50}, {0.21, 0.22})};
  ct::SlowestTables slowest = ct::pick_slowest(states);
  EXPECT_EQ(slowest.tables.at("cell_rise").values, (std::vector<double>{0.30, 0.45}));
  EXPECT_EQ(slowest.tables.at("rise_transition").values, (std::vector<double>{0.11, 0.32}));
  EXPECT_EQ(slowest.tables.at("cell_fall").values, (std::vector<double>{0.20, 0.55}));
  EXPECT_EQ(slowest.tables.at("fall_transition").values, (std::vector<double>{0.21, 0.42}));
  EXPECT_EQ(slowest.winning_state.at("cell_rise"), (std::vector<std::size_t>{1, 0}));
  EXPECT_EQ(slowest.winning_state.at("cell_fall"), (std::vector<std::size_t>{1, 0}));
}

TEST(SlowestPick, RiseAndFallPickedApart) {
  // state 1 has the slower rise, state 0 the slower fall at every entry
  std::vector<ct::StateTables> states = {
      state_of({0.10, 0.20}, {0.01, 0.02}, {0.90, 0.95}, {0.03, 0.04}),
      state_of({0.15, 0.25}, {0.05, 0.06}, {0.80, 0.85}, {0.07, 0.08})};
  ct::SlowestTables slowest = ct::pick_slowest(states);
  EXPECT_EQ(slowest.winning_state.at("cell_rise"), (std::vector<std::size_t>{1, 1}));
  EXPECT_EQ(slowest.winning_state.at("cell_fall"), (std::vector<std::size_t>{0, 0}));
  EXPECT_EQ(slowest.tables.at("rise_transition").values, (std::vector<double>{0.05, 0.06}));
  EXPECT_EQ(slowest.tables.at("fall_transition").values, (std::vector<double>{0.03, 0.04}));
}

TEST(SlowestPick, TieGoesToLowerState) {
  std::vector<ct::StateTables> states = {
      state_of({0.30, 0.40}, {0.11, 0.12}, {0.20, 0.50}, {0.21, 0.22}),
      state_of({0.30, 0.40}, {0.31, 0.32}, {0.20, 0.50}, {0.41, 0.42})};
  ct::SlowestTables slowest = ct::pick_slowest(states);
  EXPECT_EQ(slowest.winning_state.at("cell_rise"), (std::vector<std::size_t>{0, 0}));
  EXPECT_EQ(slowest.tables.at("rise_transition").values, (std::vector<double>{0.11, 0.12}));
}

TEST(SlowestPick, OneStateIsItself) {
  std::vector<ct::StateTables> states = {state_of({0.3, 0.4}, {0.1, 0.2}, {0.5, 0.6}, {0.7, 0.8})};
  ct::SlowestTables slowest = ct::pick_slowest(states);
  EXPECT_EQ(slowest.tables.at("cell_fall").values, (std::vector<double>{0.5, 0.6}));
  EXPECT_EQ(slowest.winning_state.at("cell_fall"), (std::vector<std::size_t>{0, 0}));
}

TEST(SlowestPick, AbsentEdgeStaysAbsent) {
  ct::StateTables rise_only = {{"cell_rise", table_of({0.3, 0.4})}, {"rise_transition", table_of({0.1, 0.2})}};
  ct::StateTables rise_only_slower = {{"cell_rise", table_of({0.5, 0.1})},
                                      {"rise_transition", table_of({0.6, 0.7})}};
  ct::SlowestTables slowest = ct::pick_slowest({rise_only, rise_only_slower});
  EXPECT_EQ(slowest.tables.size(), 2u);
  EXPECT_EQ(slowest.tables.count("cell_fall"), 0u);
  EXPECT_EQ(slowest.winning_state.count("cell_fall"), 0u);
  EXPECT_EQ(slowest.tables.at("rise_transition").values, (std::vector<double>{0.6, 0.2}));
}

TEST(SlowestPick, EmptyListFails) { EXPECT_THROW(ct::pick_slowest({}), ct::Error); }

TEST(SlowestPick, StateWithoutTablesFails) { EXPECT_THROW(ct::pick_slowest({ct::StateTables{}}), ct::Error); }

TEST(SlowestPick, DifferentIndicesFail) {
  auto a = state_of({0.3, 0.4}, {0.1, 0.2}, {0.5, 0.6}, {0.7, 0.8});
  auto b = a;
  b.at("cell_rise").index_2 = {0.001, 0.02};
  b.at("rise_transition").index_2 = {0.001, 0.02};
  b.at("cell_fall").index_2 = {0.001, 0.02};
  b.at("fall_transition").index_2 = {0.001, 0.02};
  EXPECT_THROW(ct::pick_slowest({a, b}), ct::Error);
  EXPECT_THROW(ct::pick_slowest({b, a}), ct::Error);
  // within one state: a transition on another grid than its delay
  auto c = a;
  c.at("rise_transition").index_1 = {0.02};
  EXPECT_THROW(ct::pick_slowest({c}), ct::Error);
}

TEST(SlowestPick, EdgeInSomeStatesOnlyFails) {
  auto both = state_of({0.3, 0.4}, {0.1, 0.2}, {0.5, 0.6}, {0.7, 0.8});
  ct::StateTables rise_only = {{"cell_rise", table_of({0.3, 0.4})}, {"rise_transition", table_of({0.1, 0.2})}};
  EXPECT_THROW(ct::pick_slowest({both, rise_only}), ct::Error);
  EXPECT_THROW(ct::pick_slowest({rise_only, both}), ct::Error);
}

TEST(SlowestPick, TransitionWithoutDelayFails) {
  ct::StateTables lone = {{"rise_transition", table_of({0.1, 0.2})}};
  EXPECT_THROW(ct::pick_slowest({lone}), ct::Error);
  ct::StateTables lone_delay = {{"cell_fall", table_of({0.1, 0.2})}};
  EXPECT_THROW(ct::pick_slowest({lone_delay}), ct::Error);
}

TEST(SlowestPick, UnknownTableFails) {
  auto state = state_of({0.3, 0.4}, {0.1, 0.2}, {0.5, 0.6}, {0.7, 0.8});
  state["rise_power"] = table_of({0.1, 0.2});
  EXPECT_THROW(ct::pick_slowest({state}), ct::Error);
}

TEST(SlowestPick, BadValuesFail) {
  auto a = state_of({0.3, 0.4}, {0.1, 0.2}, {0.5, 0.6}, {0.7, 0.8});
  auto not_a_number = a;
  not_a_number.at("cell_rise").values[1] = std::nan("");
  EXPECT_THROW(ct::pick_slowest({a, not_a_number}), ct::Error);
  auto short_values = a;
  short_values.at("cell_fall").values.pop_back();
  EXPECT_THROW(ct::pick_slowest({a, short_values}), ct::Error);
}
