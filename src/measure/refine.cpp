// ---------------------------------------------------------------------------
// refine.cpp - midpoint check and grid refinement of sweeps
// ---------------------------------------------------------------------------
#include "measure/refine.h"

#include <algorithm>
#include <array>
#include <cmath>

#include <fmt/format.h>

#include "fit/bilinear.h"
#include "fit/regression.h"
#include "measure/slowest.h"

namespace ct {

namespace {

using PinPair = std::pair<std::string, std::string>;
using CellBounds = std::array<double, 4>;  // slew low, slew high, load low, load high

const std::pair<const char*, const char*> kEdges[] = {{"cell_rise", "rise_transition"},
                                                      {"cell_fall", "fall_transition"}};

// One pin pair: its grid, its states and what has been measured and checked
struct PairWork {
  PinPair pins;
  Grid grid;
  std::vector<std::size_t> states;           // indices into the flat state list
  std::vector<std::vector<std::size_t>> groups;  // states of each arc group of the pair
  std::set<CellBounds> checked;
  std::vector<double> new_slews_ns;
  std::vector<double> new_loads_pf;
  bool done = false;
  bool unseen_passed = false;  // since its grid last changed
};

struct StateWork {
  ArcState state;
  std::vector<LoadDelayPoints> sweeps;
  std::map<std::string, Table2D> tables;
};

std::string round_tag(int round, const char* what) { return fmt::format("r{}_{}", round, what); }

// The when of the group that writes a state's tables: a flop's held inputs
// are no condition, so its tables are written with none
std::string written_when(const ArcState& state) { return state.sequential() ? "" : state.when(); }

// Split the pair's intervals at their midpoints and queue the new rows and
// columns for the next sweep; `why` ends each added point's report line
void split_pair(PairWork& pair, const std::set<std::size_t>& rows, const std::set<std::size_t>& columns,
                const std::string& why, std::vector<std::string>& added_points) {
  const std::vector<double>& slews = pair.grid.input_transition_ns;
  const std::vector<double>& loads = pair.grid.output_load_pf;
  pair.new_slews_ns.clear();
  pair.new_loads_pf.clear();
  for (std::size_t row : rows) pair.new_slews_ns.push_back(0.5 * (slews[row] + slews[row + 1]));
  for (std::size_t column : columns) pair.new_loads_pf.push_back(0.5 * (loads[column] + loads[column + 1]));
  for (double slew_ns : pair.new_slews_ns)
    added_points.push_back(fmt::format("{} -> {}: input_net_transition {:.7g} ns ({})", pair.pins.first,
                                       pair.pins.second, slew_ns, why));
  for (double load_pf : pair.new_loads_pf)
    added_points.push_back(fmt::format("{} -> {}: total_output_net_capacitance {:.7g} pF ({})", pair.pins.first,
                                       pair.pins.second, load_pf, why));
  pair.grid.input_transition_ns = with_midpoints(slews, rows);
  pair.grid.output_load_pf = with_midpoints(loads, columns);
}

}  // namespace

std::vector<double> unseen_axis_ns(const std::vector<double>& axis, std::mt19937_64& generator) {
  if (axis.size() < 2) throw Error("refine: an axis of fewer than two points has no interval");
  std::vector<double> values;
  for (std::size_t index = 0; index + 1 < axis.size(); ++index) {
    const double low = axis[index], width = axis[index + 1] - axis[index];
    if (!(width > 0)) throw Error("refine: axis is not increasing");
    double fraction = 0.5;
    while (std::fabs(fraction - 0.5) < 1e-6) {
      const double unit = static_cast<double>(generator() >> 11) * 0x1.0p-53;
      fraction = 0.1 + 0.8 * unit;
    }
    values.push_back(low + fraction * width);
  }
  return values;
}

double bound_error_ns(double direct_ns, const RefineSettings& settings) {
  return std::max(settings.bound_pct / 100.0 * std::fabs(direct_ns), settings.bound_ps / 1000.0);
}

double allowed_error_ns(double direct_ns, const RefineSettings& settings) {
  return settings.share_of_bound * bound_error_ns(direct_ns, settings);
}

bool past_bound(const MidpointCheck& check, const RefineSettings& settings) {
  return std::fabs(check.table_ns - check.direct_ns) > bound_error_ns(check.direct_ns, settings);
}

double share_of_allowed(const MidpointCheck& check) {
  return std::fabs(check.table_ns - check.direct_ns) / check.allowed_ns;
}

std::vector<double> interval_midpoints(const std::vector<double>& axis) {
  std::vector<double> midpoints;
  for (std::size_t index = 0; index + 1 < axis.size(); ++index)
    midpoints.push_back(0.5 * (axis[index] + axis[index + 1]));
  return midpoints;
}

std::vector<double> with_midpoints(const std::vector<double>& axis, const std::set<std::size_t>& intervals) {
  std::vector<double> refined;
  for (std::size_t index = 0; index < axis.size(); ++index) {
    refined.push_back(axis[index]);
    if (intervals.count(index)) {
      if (index + 1 >= axis.size()) throw Error("refine: interval " + std::to_string(index) + " is past the axis");
      refined.push_back(0.5 * (axis[index] + axis[index + 1]));
    }
  }
  return refined;
}

std::map<std::string, double> slowest_direct_ns(const std::vector<std::map<std::string, double>>& states) {
  if (states.empty()) throw Error("refine: no state to pick the slowest of");
  std::map<std::string, double> slowest;
  for (const auto& [delay, transition] : kEdges) {
    const std::map<std::string, double>* winner = nullptr;
    for (const auto& state : states) {
      auto value = state.find(delay);
      if (value == state.end()) continue;
      if (!winner || value->second > winner->at(delay)) winner = &state;
    }
    if (!winner) continue;
    slowest[delay] = winner->at(delay);
    slowest[transition] = winner->at(transition);
  }
  return slowest;
}

RefinedLoadDelay measure_load_delay_refined(const LoadDelayCell& cell, const std::vector<ArcGroup>& groups,
                                            Cache& cache, const RunOptions& options,
                                            const RefineSettings& settings) {
  const BlockMeasurer measure = [&](const std::vector<LoadDelayBlock>& blocks) {
    return measure_load_delay_blocks(cell, blocks, cache, options);
  };
  return measure_load_delay_refined(cell, groups, measure, settings);
}

RefinedLoadDelay measure_load_delay_refined(const LoadDelayCell& cell, const std::vector<ArcGroup>& groups,
                                            const BlockMeasurer& measure, const RefineSettings& settings) {
  // Flat state list and the pin pairs that share a grid
  RefinedLoadDelay result;
  std::vector<StateWork> states;
  std::vector<PairWork> pairs;
  std::map<PinPair, std::size_t> pair_of;
  for (const ArcGroup& group : groups) {
    const PinPair pins{group.related_pin, group.output_pin};
    if (!pair_of.count(pins)) {
      auto grid = cell.grids.find(pins);
      if (grid == cell.grids.end())
        throw Error("refine: no grid for " + pins.first + " -> " + pins.second + " of " + cell.cell);
      pair_of[pins] = pairs.size();
      pairs.push_back({pins, grid->second, {}, {}, {}, {}, {}, false});

      // A settled grid's midpoints were run when it settled, so its cells
      // count as checked and round 0 only sweeps it
      if (cell.settled.count(pins)) {
        PairWork& pair = pairs.back();
        const std::vector<double>& slews = pair.grid.input_transition_ns;
        const std::vector<double>& loads = pair.grid.output_load_pf;
        for (std::size_t row = 0; row + 1 < slews.size(); ++row)
          for (std::size_t column = 0; column + 1 < loads.size(); ++column)
            pair.checked.insert({slews[row], slews[row + 1], loads[column], loads[column + 1]});
        result.settled.push_back(pins);
      }
    }
    PairWork& pair = pairs[pair_of[pins]];
    std::vector<std::size_t> group_states;
    for (const ArcState& state : group.states) {
      group_states.push_back(states.size());
      pair.states.push_back(states.size());
      states.push_back({state, {}, {}});
    }
    pair.groups.push_back(group_states);
  }
  for (const auto& pins : cell.settled)
    if (!pair_of.count(pins))
      throw Error("refine: settled pair " + pins.first + " -> " + pins.second + " of " + cell.cell + " has no arc");

  for (int round = 0;; ++round) {
    // Sweep: the whole grid first, then only the points a refinement added
    std::vector<LoadDelayBlock> sweeps;
    std::vector<std::size_t> sweep_state;
    for (const PairWork& pair : pairs) {
      if (pair.done) continue;
      for (std::size_t index : pair.states) {
        const ArcState& state = states[index].state;
        if (round == 0) {
          sweeps.push_back({state, pair.grid.input_transition_ns, pair.grid.output_load_pf, ""});
          sweep_state.push_back(index);
          continue;
        }
        if (!pair.new_slews_ns.empty()) {
          sweeps.push_back({state, pair.new_slews_ns, pair.grid.output_load_pf, round_tag(round, "slews")});
          sweep_state.push_back(index);
        }
        std::vector<double> old_slews_ns;
        for (double slew_ns : pair.grid.input_transition_ns)
          if (std::find(pair.new_slews_ns.begin(), pair.new_slews_ns.end(), slew_ns) == pair.new_slews_ns.end())
            old_slews_ns.push_back(slew_ns);
        if (!pair.new_loads_pf.empty()) {
          sweeps.push_back({state, old_slews_ns, pair.new_loads_pf, round_tag(round, "loads")});
          sweep_state.push_back(index);
        }
      }
    }
    std::vector<LoadDelayPoints> swept = measure(sweeps);
    if (swept.size() != sweeps.size())
      throw Error(fmt::format("refine: {} sweeps of {} asked, {} returned", cell.cell, sweeps.size(), swept.size()));
    for (std::size_t index = 0; index < swept.size(); ++index)
      states[sweep_state[index]].sweeps.push_back(std::move(swept[index]));
    for (PairWork& pair : pairs) {
      if (pair.done) continue;
      for (std::size_t index : pair.states) {
        StateWork& work = states[index];
        std::vector<const LoadDelayPoints*> points;
        for (const auto& sweep : work.sweeps) points.push_back(&sweep);
        work.tables = load_delay_tables(work.state, pair.grid, points);
      }
    }

    // Midpoints of the cells not yet checked: whole rows first, then the
    // columns of what is left
    std::vector<LoadDelayBlock> checks;
    std::vector<std::size_t> check_state;
    for (PairWork& pair : pairs) {
      if (pair.done) continue;
      const std::vector<double>& slews = pair.grid.input_transition_ns;
      const std::vector<double>& loads = pair.grid.output_load_pf;
      const std::vector<double> slew_mids = interval_midpoints(slews);
      const std::vector<double> load_mids = interval_midpoints(loads);
      auto unchecked = [&](std::size_t row, std::size_t column) {
        return !pair.checked.count({slews[row], slews[row + 1], loads[column], loads[column + 1]});
      };
      std::vector<double> full_rows_ns, other_rows_ns;
      std::set<std::size_t> leftover_columns;
      for (std::size_t row = 0; row < slew_mids.size(); ++row) {
        bool all = true, any = false;
        for (std::size_t column = 0; column < load_mids.size(); ++column) {
          all = all && unchecked(row, column);
          any = any || unchecked(row, column);
        }
        if (all) {
          full_rows_ns.push_back(slew_mids[row]);
          continue;
        }
        if (!any) continue;
        other_rows_ns.push_back(slew_mids[row]);
        for (std::size_t column = 0; column < load_mids.size(); ++column)
          if (unchecked(row, column)) leftover_columns.insert(column);
      }
      std::vector<double> leftover_loads_pf;
      for (std::size_t column : leftover_columns) leftover_loads_pf.push_back(load_mids[column]);
      for (std::size_t index : pair.states) {
        if (!full_rows_ns.empty()) {
          checks.push_back({states[index].state, full_rows_ns, load_mids, round_tag(round, "check_rows")});
          check_state.push_back(index);
        }
        if (!leftover_loads_pf.empty()) {
          checks.push_back({states[index].state, other_rows_ns, leftover_loads_pf, round_tag(round, "check_columns")});
          check_state.push_back(index);
        }
      }
    }
    // Where every pair is settled there is no midpoint to run
    const std::vector<LoadDelayPoints> checked = checks.empty() ? std::vector<LoadDelayPoints>{} : measure(checks);
    if (checked.size() != checks.size())
      throw Error(fmt::format("refine: {} midpoint checks of {} asked, {} returned", cell.cell, checks.size(),
                              checked.size()));
    std::map<std::size_t, std::vector<const LoadDelayPoints*>> direct_of;
    for (std::size_t index = 0; index < checked.size(); ++index) direct_of[check_state[index]].push_back(&checked[index]);
    auto direct_at = [&](std::size_t state, double slew_ns, double load_pf) -> const std::map<std::string, double>* {
      for (const LoadDelayPoints* block : direct_of[state]) {
        auto values = block->values_ns.find({slew_ns, load_pf});
        if (values != block->values_ns.end()) return &values->second;
      }
      return nullptr;
    };

    // Judge each unchecked cell whose midpoint was run. A first miss splits
    // the cell's input_net_transition interval only: on a21oi_2 at tt the
    // midpoint errors grew along index_1 and stayed level along index_2, as
    // delay bends with input slew and is near linear in load. A miss in a
    // later round splits both intervals, because at the largest slews the
    // delay bends with load too.
    bool any_split = false;
    for (PairWork& pair : pairs) {
      if (pair.done) continue;
      const std::vector<double>& slews = pair.grid.input_transition_ns;
      const std::vector<double>& loads = pair.grid.output_load_pf;
      std::set<std::size_t> split_rows, split_columns;
      for (std::size_t row = 0; row + 1 < slews.size(); ++row) {
        for (std::size_t column = 0; column + 1 < loads.size(); ++column) {
          const CellBounds bounds{slews[row], slews[row + 1], loads[column], loads[column + 1]};
          if (pair.checked.count(bounds)) continue;
          const double slew_ns = 0.5 * (slews[row] + slews[row + 1]);
          const double load_pf = 0.5 * (loads[column] + loads[column + 1]);
          bool cell_passed = true, cell_past_bound = false;
          auto judge = [&](const std::string& when, const std::map<std::string, Table2D>& tables,
                           const std::map<std::string, double>& direct) {
            for (const auto& [name, table] : tables) {
              MidpointCheck check{pair.pins.first, pair.pins.second, when, name, slew_ns, load_pf,
                                  bilinear_ns(table, slew_ns, load_pf), direct.at(name), 0, round};
              check.allowed_ns = allowed_error_ns(check.direct_ns, settings);
              cell_passed = cell_passed && check.passed();
              cell_past_bound = cell_past_bound || past_bound(check, settings);
              result.checks.push_back(check);
            }
          };
          for (const auto& group : pair.groups) {
            std::vector<std::map<std::string, double>> group_direct;
            std::vector<StateTables> group_tables;
            for (std::size_t index : group) {
              const auto* direct = direct_at(index, slew_ns, load_pf);
              if (!direct)
                throw Error(fmt::format("refine: midpoint slew {} ns, load {} pF of {} -> {} was not run", slew_ns,
                                        load_pf, pair.pins.first, pair.pins.second));
              judge(written_when(states[index].state), states[index].tables, *direct);
              group_direct.push_back(*direct);
              group_tables.push_back(states[index].tables);
            }
            if (group.size() > 1) judge("", pick_slowest(group_tables).tables, slowest_direct_ns(group_direct));
          }
          // After the last round a cell past the trigger but within the
          // bound is written as it is; the trigger only decides splits
          if (cell_passed || (round >= settings.max_rounds && !cell_past_bound)) {
            pair.checked.insert(bounds);
          } else {
            split_rows.insert(row);
            if (round > 0) split_columns.insert(column);
          }
        }
      }
      pair.new_slews_ns.clear();
      pair.new_loads_pf.clear();
      if (split_rows.empty()) {
        pair.done = true;
        continue;
      }

      // Past the last round the grid stays as swept, so that every written
      // entry is a measured point; the miss goes to the database and report
      if (round >= settings.max_rounds) {
        pair.done = true;
        result.missed = true;
        continue;
      }
      any_split = true;
      split_pair(pair, split_rows, split_columns, fmt::format("round {}", round + 1), result.added_points);
    }
    result.rounds = round;
    if (any_split) continue;

    // Unseen points: a new draw on each pair whose grid changed since its
    // last pass, every written table judged against the whole bound
    const int unseen_round = result.unseen_rounds++;
    std::mt19937_64 generator(static_cast<std::uint64_t>(settings.unseen_seed) * 1000003u + unseen_round);
    std::vector<LoadDelayBlock> unseen_blocks;
    std::vector<std::size_t> unseen_state;
    std::map<PinPair, Grid> unseen_points;
    for (PairWork& pair : pairs) {
      if (pair.unseen_passed) continue;
      const Grid points{unseen_axis_ns(pair.grid.input_transition_ns, generator),
                        unseen_axis_ns(pair.grid.output_load_pf, generator)};
      unseen_points[pair.pins] = points;
      for (std::size_t index : pair.states) {
        unseen_blocks.push_back({states[index].state, points.input_transition_ns, points.output_load_pf,
                                 fmt::format("u{}_unseen", unseen_round)});
        unseen_state.push_back(index);
      }
    }
    const std::vector<LoadDelayPoints> unseen_direct = measure(unseen_blocks);
    if (unseen_direct.size() != unseen_blocks.size())
      throw Error(fmt::format("refine: {} unseen blocks of {} asked, {} returned", cell.cell, unseen_blocks.size(),
                              unseen_direct.size()));
    std::map<std::size_t, const LoadDelayPoints*> unseen_of;
    for (std::size_t index = 0; index < unseen_direct.size(); ++index) unseen_of[unseen_state[index]] = &unseen_direct[index];

    bool unseen_split = false;
    for (PairWork& pair : pairs) {
      auto points = unseen_points.find(pair.pins);
      if (points == unseen_points.end()) continue;
      std::set<std::size_t> split_rows, split_columns;
      bool pair_passed = true;

      // The written tables of the pair, each group's slowest among them, and
      // the load-delay lines of their delay tables, made once
      std::vector<StateTables> slowest_of_group;
      for (const auto& group : pair.groups) {
        std::vector<StateTables> group_tables;
        for (std::size_t index : group) group_tables.push_back(states[index].tables);
        slowest_of_group.push_back(group.size() > 1 ? pick_slowest(group_tables).tables : StateTables{});
      }
      std::map<const Table2D*, std::vector<LoadDelayLine>> lines_of;
      auto lines = [&](const Table2D& table) -> const std::vector<LoadDelayLine>& {
        auto found = lines_of.find(&table);
        if (found == lines_of.end()) found = lines_of.emplace(&table, fit_table_rows(table)).first;
        return found->second;
      };

      auto judge = [&](const std::string& when, const std::map<std::string, Table2D>& tables,
                       const std::map<std::string, double>& direct, double slew_ns, double load_pf) {
        bool passed = true;
        for (const auto& [name, table] : tables) {
          UnseenCheck check;
          check.point = {pair.pins.first, pair.pins.second, when, name, slew_ns, load_pf,
                         bilinear_ns(table, slew_ns, load_pf), direct.at(name), 0, unseen_round};
          check.point.allowed_ns = bound_error_ns(check.point.direct_ns, settings);
          if (name == "cell_rise" || name == "cell_fall") {
            check.has_regression = true;
            check.regression_ns = regression_delay_ns(table, lines(table), slew_ns, load_pf);
          }
          passed = passed && check.point.passed();
          result.unseen.push_back(check);
        }
        return passed;
      };
      for (double slew_ns : points->second.input_transition_ns)
        for (double load_pf : points->second.output_load_pf) {
          bool point_passed = true;
          for (std::size_t group_index = 0; group_index < pair.groups.size(); ++group_index) {
            const std::vector<std::size_t>& group = pair.groups[group_index];
            std::vector<std::map<std::string, double>> group_direct;
            for (std::size_t index : group) {
              auto values = unseen_of.at(index)->values_ns.find({slew_ns, load_pf});
              if (values == unseen_of.at(index)->values_ns.end())
                throw Error(fmt::format("refine: unseen slew {} ns, load {} pF of {} -> {} was not run", slew_ns,
                                        load_pf, pair.pins.first, pair.pins.second));
              point_passed = judge(written_when(states[index].state), states[index].tables, values->second, slew_ns,
                                   load_pf) && point_passed;
              group_direct.push_back(values->second);
            }
            if (group.size() > 1)
              point_passed = judge("", slowest_of_group[group_index], slowest_direct_ns(group_direct), slew_ns,
                                   load_pf) && point_passed;
          }
          if (point_passed) continue;
          pair_passed = false;
          split_rows.insert(interval_of(pair.grid.input_transition_ns, slew_ns));
          split_columns.insert(interval_of(pair.grid.output_load_pf, load_pf));
        }
      pair.unseen_passed = pair_passed;
      if (pair_passed || result.missed || unseen_round >= settings.max_unseen_rounds) continue;

      // Both intervals that hold a missed point are split and swept
      unseen_split = true;
      pair.done = false;
      split_pair(pair, split_rows, split_columns, fmt::format("unseen round {}", unseen_round), result.added_points);
    }
    if (unseen_split) continue;

    // A miss at the last unseen round is a measured miss of the tables
    bool unseen_missed = false;
    for (const PairWork& pair : pairs) unseen_missed = unseen_missed || !pair.unseen_passed;
    if (unseen_missed && !result.missed) {
      const UnseenCheck* worst = nullptr;
      for (const auto& check : result.unseen)
        if (check.point.round == unseen_round && !check.point.passed() &&
            (!worst || share_of_allowed(check.point) > share_of_allowed(worst->point)))
          worst = &check;
      if (!worst) throw Error("refine: " + cell.cell + " missed at an unseen point, but no failed check was found");
      result.missed = true;
      result.miss_check = "unseen";
      result.worst_miss = worst->point;
      result.worst_miss_bound_ns = worst->point.allowed_ns;
    }
    break;
  }

  // Worst miss of the written tables: only the last round's checks are of
  // cells that were not split afterwards
  if (result.missed && result.miss_check != "unseen") {
    const MidpointCheck* worst = nullptr;
    for (const auto& check : result.checks)
      if (check.round == result.rounds && past_bound(check, settings) &&
          (!worst || share_of_allowed(check) > share_of_allowed(*worst)))
        worst = &check;
    if (!worst) throw Error("refine: " + cell.cell + " missed, but no failed check of the last round was found");
    result.miss_check = "midpoint";
    result.worst_miss = *worst;
    result.worst_miss_bound_ns = bound_error_ns(worst->direct_ns, settings);
  }

  // Tables on the final grids, in the groups' state order
  for (const PairWork& pair : pairs) result.grids[pair.pins] = pair.grid;
  for (StateWork& work : states) {
    std::string hashes;
    bool from_cache = true;
    for (const auto& sweep : work.sweeps) {
      hashes += (hashes.empty() ? "" : "+") + sweep.deck_hash;
      from_cache = from_cache && sweep.from_cache;
    }
    result.states.push_back({work.state, work.tables, hashes, from_cache});
  }
  return result;
}

}  // namespace ct
