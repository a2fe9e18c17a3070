// ---------------------------------------------------------------------------
// slowest.cpp - slowest side state per table entry
// ---------------------------------------------------------------------------
#include "measure/slowest.h"

#include <cmath>

namespace ct {

namespace {

struct EdgeTables {
  const char* delay;
  const char* transition;
};
constexpr EdgeTables edges[] = {{"cell_rise", "rise_transition"}, {"cell_fall", "fall_transition"}};

std::string state_name(std::size_t index) { return "side state " + std::to_string(index); }

// Shape and finiteness of one table
void check_table(const Table2D& table, const std::string& where) {
  if (table.index_1.empty() || table.index_2.empty())
    throw Error(where + ": empty index_1 or index_2");
  if (table.values.size() != table.index_1.size() * table.index_2.size())
    throw Error(where + ": " + std::to_string(table.values.size()) + " values for a " +
                std::to_string(table.index_1.size()) + " x " + std::to_string(table.index_2.size()) +
                " grid");
  for (double value : table.values)
    if (!std::isfinite(value)) throw Error(where + ": value is not a finite number");
}

bool same_indices(const Table2D& a, const Table2D& b) {
  return a.index_1 == b.index_1 && a.index_2 == b.index_2;
}

// Table names and pairs of each state
void check_states(const std::vector<StateTables>& states) {
  if (states.empty()) throw Error("slowest side state: no states given");
  const Table2D* reference = nullptr;
  for (std::size_t s = 0; s < states.size(); ++s) {
    for (const auto& [name, table] : states[s]) {
      bool known = false;
      for (const auto& edge : edges) known = known || name == edge.delay || name == edge.transition;
      if (!known) throw Error(state_name(s) + ": unknown table " + name);
      check_table(table, state_name(s) + " " + name);
      if (!reference) reference = &table;
      if (!same_indices(*reference, table))
        throw Error(state_name(s) + " " + name + ": index_1/index_2 differ from the other tables");
    }
    for (const auto& edge : edges) {
      bool has_delay = states[s].count(edge.delay) > 0;
      bool has_transition = states[s].count(edge.transition) > 0;
      if (has_delay != has_transition)
        throw Error(state_name(s) + ": " + edge.delay + " and " + edge.transition +
                    " must be given together");
      if (has_delay != (states[0].count(edge.delay) > 0))
        throw Error(state_name(s) + ": " + edge.delay + " is present in some states only");
    }
  }
  if (!reference) throw Error("slowest side state: the states hold no tables");
}

}  // namespace

SlowestTables pick_slowest(const std::vector<StateTables>& states) {
  check_states(states);
  SlowestTables slowest;
  for (const auto& edge : edges) {
    if (!states[0].count(edge.delay)) continue;
    Table2D delay = states[0].at(edge.delay);
    Table2D transition = states[0].at(edge.transition);
    std::vector<std::size_t> winner(delay.values.size(), 0);
    for (std::size_t s = 1; s < states.size(); ++s) {
      const Table2D& state_delay = states[s].at(edge.delay);
      const Table2D& state_transition = states[s].at(edge.transition);
      for (std::size_t entry = 0; entry < delay.values.size(); ++entry) {
        if (state_delay.values[entry] <= delay.values[entry]) continue;
        delay.values[entry] = state_delay.values[entry];
        transition.values[entry] = state_transition.values[entry];
        winner[entry] = s;
      }
    }
    slowest.tables[edge.delay] = delay;
    slowest.tables[edge.transition] = transition;
    slowest.winning_state[edge.delay] = winner;
  }
  return slowest;
}

}  // namespace ct
