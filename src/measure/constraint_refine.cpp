// ---------------------------------------------------------------------------
// constraint_refine.cpp - setup and hold tables, refined and judged
// ---------------------------------------------------------------------------
#include "measure/constraint_refine.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <random>
#include <set>

#include <fmt/format.h>

#include "fit/bilinear.h"
#include "measure/refine.h"

namespace ct {

namespace {

using Entry = std::pair<double, double>;
using CellBounds = std::array<double, 4>;  // clock low, clock high, data low, data high

struct TableWork {
  RefinedConstraintTable result;
  std::set<CellBounds> checked;
  bool done = false;
};

std::string table_name(const ConstraintTableRequest& request) {
  return fmt::format("{} {} {}", request.pin, request.timing_type,
                     request.data_rises ? "rise_constraint" : "fall_constraint");
}

std::string session_name(const ConstraintTableRequest& request, const std::string& what) {
  return fmt::format("constraint_{}_{}_{}_{}", request.pin, request.timing_type, request.data_rises ? "rise" : "fall",
                     what);
}

ConstraintPointSet empty_set(const ConstraintTableRequest& request, const std::string& what) {
  return {request.pin, request.timing_type, request.data_rises, {}, session_name(request, what)};
}

// Entries not yet measured, row-major, each from its neighbour above it or,
// in the first row, before it: the kit's tables move about half as much
// along related_pin_transition as along constrained_pin_transition. A
// result of an earlier session is a centre value.
ConstraintPointSet entry_set(const TableWork& work, int round) {
  const RefinedConstraintTable& table = work.result;
  const ConstraintTableRequest& request = table.request;
  ConstraintPointSet set = empty_set(request, fmt::format("r{}_entries", round));
  std::map<Entry, int> in_set;
  const std::vector<double>& clocks = table.clock_slews_ns;
  const std::vector<double>& datas = table.data_slews_ns;
  const Entry first{clocks.front(), datas.front()}, last{clocks.back(), datas.back()};
  for (std::size_t row = 0; row < clocks.size(); ++row)
    for (std::size_t column = 0; column < datas.size(); ++column) {
      const Entry entry{clocks[row], datas[column]};
      if (table.entries.count(entry)) continue;
      ConstraintDeckPoint point = deck_point(entry.first, entry.second, SecondSearch::none);
      std::vector<Entry> neighbours;
      if (row > 0) neighbours.push_back({clocks[row - 1], datas[column]});
      if (column > 0) neighbours.push_back({clocks[row], datas[column - 1]});
      for (const Entry& neighbour : neighbours) {
        if (auto measured = table.entries.find(neighbour); measured != table.entries.end()) {
          point.first_centre = {SearchCentre::Kind::value, 0, measured->second.liberty.passing_offset_ns};
          break;
        }
        if (auto earlier = in_set.find(neighbour); earlier != in_set.end()) {
          point.first_centre = {SearchCentre::Kind::point_result, earlier->second, 0};
          break;
        }
      }
      if (entry == first || entry == last) {
        point.second = SecondSearch::full;
        point.second_centre = {SearchCentre::Kind::first_result, 0, 0};
      } else if (request.timing_type == "hold_rising") {
        point.second = SecondSearch::agreement;
      }
      in_set[entry] = static_cast<int>(set.points.size());
      set.points.push_back(point);
    }
  return set;
}

double interpolated_ns(const RefinedConstraintTable& table, double clock_slew_ns, double data_slew_ns) {
  return bilinear_ns(table.table(), clock_slew_ns, data_slew_ns);
}

ConstraintCheckRecord check_record(const ConstraintPointResult& result, double table_ns, double allowed_ns,
                                   int round) {
  ConstraintCheckRecord check;
  check.related_pin_transition_ns = result.clock_slew_ns;
  check.constrained_pin_transition_ns = result.data_slew_ns;
  check.table_ns = table_ns;
  check.direct_ns = result.liberty.passing_offset_ns;
  check.allowed_ns = allowed_ns;
  check.round = round;
  if (result.other) check.other_ns = result.other->passing_offset_ns;
  return check;
}

std::vector<std::vector<ConstraintPointResult>> measured(const ConstraintSetMeasurer& measure,
                                                         const std::vector<ConstraintPointSet>& sets) {
  if (sets.empty()) return {};
  std::vector<std::vector<ConstraintPointResult>> results = measure(sets);
  if (results.size() != sets.size())
    throw Error(fmt::format("constraint tables: {} sessions asked, {} returned", sets.size(), results.size()));
  for (std::size_t index = 0; index < sets.size(); ++index)
    if (results[index].size() != sets[index].points.size())
      throw Error(fmt::format("{}: {} points asked, {} returned", sets[index].session_name, sets[index].points.size(),
                              results[index].size()));
  return results;
}

}  // namespace

Table2D RefinedConstraintTable::table() const {
  Table2D table;
  table.index_1 = clock_slews_ns;
  table.index_2 = data_slews_ns;
  for (double clock_slew_ns : clock_slews_ns)
    for (double data_slew_ns : data_slews_ns) {
      auto entry = entries.find({clock_slew_ns, data_slew_ns});
      if (entry == entries.end())
        throw Error(fmt::format("constraint table {}: entry ({}, {}) ns was not measured", table_name(request),
                                clock_slew_ns, data_slew_ns));
      table.values.push_back(entry->second.liberty.passing_offset_ns);
    }
  return table;
}

int split_parts(double error_ps, double trigger_ps) {
  if (!(std::isfinite(error_ps) && trigger_ps > 0)) throw Error("constraint refine: a centre error that is not finite");
  if (error_ps <= trigger_ps) return 1;
  return std::max(2, static_cast<int>(std::ceil(std::sqrt(error_ps / trigger_ps))));
}

std::vector<double> split_axis(const std::vector<double>& axis, const std::map<std::size_t, int>& parts) {
  std::vector<double> split;
  for (std::size_t index = 0; index < axis.size(); ++index) {
    split.push_back(axis[index]);
    auto found = parts.find(index);
    if (found == parts.end()) continue;
    if (index + 1 >= axis.size()) throw Error(fmt::format("constraint refine: interval {} is past the axis", index));
    for (int part = 1; part < found->second; ++part)
      split.push_back(axis[index] + (axis[index + 1] - axis[index]) * part / found->second);
  }
  return split;
}

std::vector<std::pair<double, double>> judging_pairs(const std::vector<double>& clock_slews_ns,
                                                     const std::vector<double>& data_slews_ns, int seed,
                                                     std::size_t table_number) {
  std::mt19937_64 generator(static_cast<std::uint64_t>(seed) * 1000003u + 7919u * table_number);
  const std::vector<double> clocks = unseen_axis_ns(clock_slews_ns, generator);
  const std::vector<double> datas = unseen_axis_ns(data_slews_ns, generator);
  std::vector<std::pair<double, double>> pairs;
  for (double clock_slew_ns : clocks)
    for (double data_slew_ns : datas) pairs.push_back({clock_slew_ns, data_slew_ns});
  return pairs;
}

std::vector<RefinedConstraintTable> refine_constraint_tables(const std::vector<ConstraintTableRequest>& requests,
                                                             const ConstraintSetMeasurer& measure,
                                                             const ConstraintSettings& settings) {
  const double trigger_ps = settings.share_of_bound * settings.bound_ps;
  std::vector<TableWork> works;
  for (const ConstraintTableRequest& request : requests) {
    if (request.clock_slews_ns.size() < 2 || request.data_slews_ns.size() < 2)
      throw Error("constraint table " + table_name(request) + ": a grid of fewer than two points an axis");
    if (static_cast<int>(std::max(request.clock_slews_ns.size(), request.data_slews_ns.size())) >
        settings.max_axis_points)
      throw Error(fmt::format("constraint table {}: the grid starts past max_axis_points {}", table_name(request),
                              settings.max_axis_points));
    TableWork work;
    work.result.request = request;
    work.result.clock_slews_ns = request.clock_slews_ns;
    work.result.data_slews_ns = request.data_slews_ns;
    works.push_back(std::move(work));
  }

  for (int round = 0;; ++round) {
    // New entries of every table still refining
    std::vector<ConstraintPointSet> sets;
    std::vector<std::size_t> set_table;
    for (std::size_t index = 0; index < works.size(); ++index) {
      if (works[index].done) continue;
      ConstraintPointSet set = entry_set(works[index], round);
      if (set.points.empty()) continue;
      sets.push_back(std::move(set));
      set_table.push_back(index);
    }
    const auto swept = measured(measure, sets);
    for (std::size_t index = 0; index < swept.size(); ++index)
      for (const ConstraintPointResult& result : swept[index])
        works[set_table[index]].result.entries[{result.clock_slew_ns, result.data_slew_ns}] = result;

    // A settled table has no centre round
    for (TableWork& work : works)
      if (!work.done && work.result.request.settled) work.done = true;

    // Centres of the cells not checked yet, each bracketed around the table's value there
    sets.clear();
    set_table.clear();
    for (std::size_t index = 0; index < works.size(); ++index) {
      TableWork& work = works[index];
      if (work.done) continue;
      const RefinedConstraintTable& table = work.result;
      ConstraintPointSet set = empty_set(table.request, fmt::format("r{}_centres", round));
      const std::vector<double>& clocks = table.clock_slews_ns;
      const std::vector<double>& datas = table.data_slews_ns;
      for (std::size_t row = 0; row + 1 < clocks.size(); ++row)
        for (std::size_t column = 0; column + 1 < datas.size(); ++column) {
          if (work.checked.count({clocks[row], clocks[row + 1], datas[column], datas[column + 1]})) continue;
          const double clock_slew_ns = 0.5 * (clocks[row] + clocks[row + 1]);
          const double data_slew_ns = 0.5 * (datas[column] + datas[column + 1]);
          ConstraintDeckPoint point = deck_point(clock_slew_ns, data_slew_ns, SecondSearch::none);
          point.first_centre = {SearchCentre::Kind::value, 0, interpolated_ns(table, clock_slew_ns, data_slew_ns)};
          set.points.push_back(point);
        }
      if (set.points.empty()) {
        work.done = true;
        continue;
      }
      sets.push_back(std::move(set));
      set_table.push_back(index);
    }
    if (sets.empty()) break;
    const auto centred = measured(measure, sets);

    // Splits by each centre's error, the largest asked of an interval
    bool any_split = false;
    for (std::size_t index = 0; index < centred.size(); ++index) {
      TableWork& work = works[set_table[index]];
      RefinedConstraintTable& table = work.result;
      std::map<std::size_t, int> clock_parts, data_parts;
      const ConstraintCheckRecord* worst = nullptr;
      const std::size_t first_check = table.centres.size();
      for (const ConstraintPointResult& result : centred[index]) {
        const double table_ns = interpolated_ns(table, result.clock_slew_ns, result.data_slew_ns);
        table.centres.push_back(check_record(result, table_ns, trigger_ps / 1000, round));
        const ConstraintCheckRecord& check = table.centres.back();
        const std::size_t row = interval_of(table.clock_slews_ns, result.clock_slew_ns);
        const std::size_t column = interval_of(table.data_slews_ns, result.data_slew_ns);
        work.checked.insert({table.clock_slews_ns[row], table.clock_slews_ns[row + 1], table.data_slews_ns[column],
                             table.data_slews_ns[column + 1]});
        if (check.passed()) continue;
        const int parts = split_parts(1000 * std::fabs(check.table_ns - check.direct_ns), trigger_ps);
        clock_parts[row] = std::max(clock_parts[row], parts);
        data_parts[column] = std::max(data_parts[column], parts);
      }
      for (std::size_t check = first_check; check < table.centres.size(); ++check)
        if (!table.centres[check].passed() &&
            (!worst || std::fabs(table.centres[check].table_ns - table.centres[check].direct_ns) >
                           std::fabs(worst->table_ns - worst->direct_ns)))
          worst = &table.centres[check];
      if (!worst) {
        work.done = true;
        continue;
      }

      const std::vector<double> clocks = split_axis(table.clock_slews_ns, clock_parts);
      const std::vector<double> datas = split_axis(table.data_slews_ns, data_parts);
      if (static_cast<int>(std::max(clocks.size(), datas.size())) > settings.max_axis_points) {
        // A centre past the trigger at the cap is a miss, even within the
        // bound: a dfrtp_4 table let through at 4.69 ps missed by 5.47 ps at
        // a judging pair elsewhere in the same cell row
        work.done = true;
        table.missed = true;
        table.miss = fmt::format("{}: the centre ({}, {}) ns misses by {:.2f} ps, past {:.2f} ps, after round {}, and "
                                 "its split would give {} x {} points, past max_axis_points {}",
                                 table_name(table.request), worst->related_pin_transition_ns,
                                 worst->constrained_pin_transition_ns,
                                 1000 * std::fabs(worst->table_ns - worst->direct_ns), trigger_ps, round,
                                 clocks.size(),
                                 datas.size(), settings.max_axis_points);
        continue;
      }
      for (double value : clocks)
        if (std::find(table.clock_slews_ns.begin(), table.clock_slews_ns.end(), value) == table.clock_slews_ns.end())
          table.added_points.push_back(fmt::format("{}: related_pin_transition {:.7g} ns (round {})",
                                                   table_name(table.request), value, round + 1));
      for (double value : datas)
        if (std::find(table.data_slews_ns.begin(), table.data_slews_ns.end(), value) == table.data_slews_ns.end())
          table.added_points.push_back(fmt::format("{}: constrained_pin_transition {:.7g} ns (round {})",
                                                   table_name(table.request), value, round + 1));
      table.clock_slews_ns = clocks;
      table.data_slews_ns = datas;
      table.rounds = round + 1;
      any_split = true;
    }
    if (!any_split) break;
  }

  // Judging pairs of every table that did not miss
  std::vector<ConstraintPointSet> sets;
  std::vector<std::size_t> set_table;
  for (std::size_t index = 0; index < works.size(); ++index) {
    const RefinedConstraintTable& table = works[index].result;
    if (table.missed) continue;
    ConstraintPointSet set = empty_set(table.request, "judging");
    const std::size_t rows = table.clock_slews_ns.size() - 1, columns = table.data_slews_ns.size() - 1;
    const std::set<std::size_t> corners = {0, columns - 1, (rows - 1) * columns, rows * columns - 1};
    // The draw follows the table, not its place among the tables measured
    const std::size_t table_number =
        (table.request.timing_type == "hold_rising" ? 2 : 0) + (table.request.data_rises ? 0 : 1);
    const std::vector<std::pair<double, double>> pairs =
        judging_pairs(table.clock_slews_ns, table.data_slews_ns, settings.judging_seed, table_number);
    int others = 0;
    for (std::size_t pair = 0; pair < pairs.size(); ++pair) {
      ConstraintDeckPoint point = deck_point(pairs[pair].first, pairs[pair].second, SecondSearch::none);
      point.first_centre = {SearchCentre::Kind::value, 0, interpolated_ns(table, pairs[pair].first, pairs[pair].second)};
      if (corners.count(pair) && others < settings.other_judging_points) {
        point.second = SecondSearch::full;
        point.second_centre = {SearchCentre::Kind::first_result, 0, 0};
        ++others;
      }
      set.points.push_back(point);
    }
    sets.push_back(std::move(set));
    set_table.push_back(index);
  }
  const auto judged = measured(measure, sets);
  for (std::size_t index = 0; index < judged.size(); ++index) {
    RefinedConstraintTable& table = works[set_table[index]].result;
    const ConstraintCheckRecord* worst = nullptr;
    for (const ConstraintPointResult& result : judged[index]) {
      table.judging.push_back(check_record(result, interpolated_ns(table, result.clock_slew_ns, result.data_slew_ns),
                                           settings.bound_ps / 1000, table.rounds));
    }
    for (const ConstraintCheckRecord& check : table.judging)
      if (!check.passed() && (!worst || std::fabs(check.table_ns - check.direct_ns) >
                                            std::fabs(worst->table_ns - worst->direct_ns)))
        worst = &check;
    if (!worst) continue;
    table.missed = true;
    table.miss = fmt::format("{}: the judging pair ({:.6g}, {:.6g}) ns misses by {:.2f} ps, past {} ps (table {:.2f} ps, "
                             "direct search {:.2f} ps)",
                             table_name(table.request), worst->related_pin_transition_ns,
                             worst->constrained_pin_transition_ns, 1000 * std::fabs(worst->table_ns - worst->direct_ns),
                             settings.bound_ps, 1000 * worst->table_ns, 1000 * worst->direct_ns);
  }

  std::vector<RefinedConstraintTable> tables;
  for (TableWork& work : works) tables.push_back(std::move(work.result));
  return tables;
}

}  // namespace ct
