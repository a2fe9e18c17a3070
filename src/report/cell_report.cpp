// ---------------------------------------------------------------------------
// cell_report.cpp - text report of one characterised cell
// ---------------------------------------------------------------------------
#include "report/cell_report.h"

#include <algorithm>
#include <filesystem>
#include <cmath>
#include <fstream>
#include <map>
#include <optional>
#include <vector>

#include <fmt/format.h>

#include "fit/regression.h"

namespace ct {

namespace {

void print_table(std::ofstream& out, const std::string& name, const Table2D& table) {
  out << fmt::format("  {} (ns; rows input_net_transition ns, columns total_output_net_capacitance pF)\n", name);
  out << fmt::format("  {:>10}", "");
  for (double load_pf : table.index_2) out << fmt::format(" {:>10.7f}", load_pf);
  out << "\n";
  for (std::size_t row = 0; row < table.index_1.size(); ++row) {
    out << fmt::format("  {:>10.7f}", table.index_1[row]);
    for (std::size_t column = 0; column < table.index_2.size(); ++column)
      out << fmt::format(" {:>10.6f}", table.at(row, column));
    out << "\n";
  }
}

std::string bound_ps(const std::optional<CriterionBoundRecord>& bound) {
  return bound ? fmt::format("{:.2f}", 1000 * bound->bound_ns) : "-";
}

std::string how_of(const std::optional<CriterionBoundRecord>& bound) { return bound ? bound->how : "not run"; }

std::string clk_q_ps(const std::optional<CriterionBoundRecord>& bound) {
  return bound ? fmt::format("{:.2f}", 1000 * bound->clk_q_ns) : "-";
}

std::string window_text(const std::optional<CriterionBoundRecord>& bound) {
  return bound ? fmt::format("[{:.4f}, {:.4f}]", bound->window_low_ns, bound->window_high_ns) : "-";
}

// Setup and hold of every searched point, then the pushout percentage
// against the kit's violation_delay_degrade_pct
void write_constraint_points(std::ofstream& out, const std::string& title, const std::vector<ConstraintPointRecord>& points) {
  out << "\n" << title << "\n";
  out << "  The bound the Liberty takes is marked *. The other criterion is searched in full, continued from that bound "
         "(hold agreement), agreed within its last step, or not run.\n";
  out << fmt::format("  {:<6} {:<12} {:<15} {:>22} {:>26} {:>9}  {:>9}  {:>10} {:>10} {:>9} {:>15} {:>9} {:>13} {:>15}\n",
                     "pin", "timing_type", "constraint", "related_pin_transition", "constrained_pin_transition",
                     "pushout", "pass_fail", "difference", "other", "kit", "reference_clk_q", "limit", "pushout_clk_q",
                     "pass_fail_clk_q");
  for (const auto& point : points) {
    const bool pushout_taken = point.liberty_criterion == "pushout";
    const std::string difference = point.pushout && point.pass_fail
                                       ? fmt::format("{:.2f}", 1000 * (point.pushout->bound_ns - point.pass_fail->bound_ns))
                                       : "-";
    out << fmt::format("  {:<6} {:<12} {:<15} {:>22.7f} {:>26.7f} {:>9}{} {:>9}{} {:>10} {:>10} {:>9} {:>15.2f} "
                       "{:>9.2f} {:>13} {:>15}\n",
                       point.pin, point.timing_type, point.constraint, point.related_pin_transition_ns,
                       point.constrained_pin_transition_ns, bound_ps(point.pushout), pushout_taken ? "*" : " ",
                       bound_ps(point.pass_fail), pushout_taken ? " " : "*", difference,
                       how_of(pushout_taken ? point.pass_fail : point.pushout),
                       point.kit_ns ? fmt::format("{:.2f}", 1000 * *point.kit_ns) : "-",
                       1000 * point.reference_clk_q_ns, 1000 * point.pushout_limit_ns, clk_q_ps(point.pushout),
                       clk_q_ps(point.pass_fail));
  }

  // Percentages
  std::map<std::pair<double, std::optional<double>>, std::size_t> rows_of;
  for (const auto& point : points) ++rows_of[{point.pushout_pct, point.kit_violation_delay_degrade_pct}];
  for (const auto& [percentages, rows] : rows_of) {
    const auto& [pushout_pct, kit_pct] = percentages;
    out << fmt::format("  The pushout criterion is {:g}% over the reference CLK to Q, and for {} {} the kit's "
                       "constraint groups state ",
                       pushout_pct, rows, rows == 1 ? "row" : "rows");
    if (!kit_pct) {
      out << "no violation_delay_degrade_pct.\n";
      continue;
    }
    const double difference_pct = std::fabs(pushout_pct - *kit_pct);
    if (difference_pct <= 1e-9 * std::max(std::fabs(pushout_pct), std::fabs(*kit_pct)))
      out << fmt::format("violation_delay_degrade_pct {:g}, the same.\n", *kit_pct);
    else
      out << fmt::format("violation_delay_degrade_pct {:g}, which differs by {:g} percentage points, so the kit's "
                         "values follow another criterion.\n",
                         *kit_pct, difference_pct);
  }

  // Windows and reference offsets
  out << "\nWindows and reference offsets of the same searches (ns): each last window, and the reference "
         "offset with the data ramps it moved out\n";
  out << fmt::format("  {:<6} {:<12} {:<15} {:>22} {:>26} {:>10} {:>6} {:>20} {:>6} {:>20} {:>6}\n", "pin",
                     "timing_type", "constraint", "related_pin_transition", "constrained_pin_transition", "reference",
                     "moves", "pushout window", "steps", "pass_fail window", "steps");
  for (const auto& point : points)
    out << fmt::format("  {:<6} {:<12} {:<15} {:>22.7f} {:>26.7f} {:>10.4f} {:>6} {:>20} {:>6} {:>20} {:>6}\n",
                       point.pin, point.timing_type, point.constraint, point.related_pin_transition_ns,
                       point.constrained_pin_transition_ns, point.reference_offset_ns, point.reference_moves,
                       window_text(point.pushout), point.pushout ? std::to_string(point.pushout->steps) : "-",
                       window_text(point.pass_fail), point.pass_fail ? std::to_string(point.pass_fail->steps) : "-");
}

void write_checks(std::ofstream& out, const std::vector<ConstraintCheckRecord>& checks) {
  out << fmt::format("    {:>22} {:>26} {:>10} {:>10} {:>9} {:>9} {:>6} {:>10}\n", "related_pin_transition",
                     "constrained_pin_transition", "table", "direct", "error", "allowed", "round", "other");
  for (const auto& check : checks)
    out << fmt::format("    {:>22.7f} {:>26.7f} {:>10.2f} {:>10.2f} {:>9.2f} {:>9.2f} {:>6} {:>10}{}\n",
                       check.related_pin_transition_ns, check.constrained_pin_transition_ns, 1000 * check.table_ns,
                       1000 * check.direct_ns, 1000 * (check.table_ns - check.direct_ns), 1000 * check.allowed_ns,
                       check.round, check.other_ns ? fmt::format("{:.2f}", 1000 * *check.other_ns) : "-",
                       check.passed() ? "" : "  past");
}

void write_constraint_tables(std::ofstream& out, const std::vector<ConstraintTableRecord>& tables) {
  for (const auto& table : tables) {
    out << fmt::format("\nConstraint table {} {} {} of related_pin {} (ps; index_1 related_pin_transition, index_2 "
                       "constrained_pin_transition, ns), by {}{}\n",
                       table.pin, table.timing_type, table.constraint, table.related_pin, table.liberty_criterion,
                       table.settled ? ", from the settled grid of the control file" : "");
    out << "  index_2:      ";
    for (double value : table.table.index_2) out << fmt::format(" {:>9.4f}", value);
    out << "\n";
    for (std::size_t row = 0; row < table.table.index_1.size(); ++row) {
      out << fmt::format("  {:>12.4f}: ", table.table.index_1[row]);
      for (std::size_t column = 0; column < table.table.index_2.size(); ++column)
        out << fmt::format(" {:>9.2f}", 1000 * table.table.at(row, column));
      out << "\n";
    }
    for (const auto& point : table.added_points) out << "  added " << point << "\n";
    if (!table.centres.empty()) {
      out << "  Interpolation cell centres against direct searches (refinement; a centre past allowed splits its "
             "cell):\n";
      write_checks(out, table.centres);
    }
    out << "  Judging pairs, one inside every interpolation cell, against direct searches (the 5 ps gate):\n";
    write_checks(out, table.judging);
    double worst_ps = 0;
    for (const auto& check : table.judging) worst_ps = std::max(worst_ps, 1000 * std::fabs(check.table_ns - check.direct_ns));
    out << fmt::format("  worst judging error {:.2f} ps at {} pairs; {}\n", worst_ps, table.judging.size(),
                       table.missed ? "MISSED: " + table.miss : "within the bound");
  }
  std::vector<ConstraintPointRecord> entries;
  for (const auto& table : tables) entries.insert(entries.end(), table.entries.begin(), table.entries.end());
  if (!entries.empty())
    write_constraint_points(out, "Setup and hold at every table entry (ps, transitions ns): both criteria where run, "
                                 "and the kit's value where its grid holds the entry", entries);
}

}  // namespace

void write_cell_report(const std::string& path, const CellRecord& record, bool corner_extrapolates) {
  std::filesystem::create_directories(std::filesystem::path(path).parent_path());
  std::ofstream out(path);
  if (!out) throw Error("can't write report " + path);

  const Corner& corner = record.corner;
  out << fmt::format("Cell report: {} at {}, netlist kind {}\n\n", record.cell, corner.name, record.kind);
  out << record.provenance << "\n";
  out << fmt::format("corner: process {}, vdd {:.2f} V, temperature {:.1f} C\n", corner.process, corner.vdd_v,
                     corner.temperature_c);
  if (corner_extrapolates)
    out << "note: the temperature lies outside -40 C to 125 C, so these tables extrapolate the device models\n";
  out << fmt::format("header and index grids from: {}\n", corner.grid_lib);
  out << fmt::format("shipped Liberty of this corner: {}\n", corner.kit_lib.empty() ? "none" : corner.kit_lib);
  out << fmt::format("netlist: {}\narea: {:.4f} um2 (FIXED_BBOX of the layout)\n\n", record.netlist,
                     record.model.area_um2);

  out << "Measured side states (load-delay, clock-to-Q or clear sweep, one ngspice session each)\n";
  for (const auto& state : record.states) {
    // A flop's held inputs only let its data pin through; they are no condition of the arc
    if (state.timing_type == "combinational")
      out << fmt::format("\n{} -> {} {} when \"{}\" (deck hash {})\n", state.related_pin, state.output_pin,
                         liberty_name(state.sense), state.when, state.deck_hash);
    else
      out << fmt::format("\n{} -> {} {} {}, other inputs held at \"{}\" (deck hash {})\n", state.related_pin,
                         state.output_pin, state.timing_type, liberty_name(state.sense), state.when, state.deck_hash);
    for (const auto& [name, table] : state.tables) print_table(out, name, table);
  }

  // Input capacitance
  out << "\nInput capacitance: equivalent-capacitor search (fF), and charge over swing / vdd beside it\n";
  out << fmt::format("  {:<6} {:<16} {:>16} {:>16} {:>11} {:>12} {:>12} {:>6}\n", "pin", "when", "rise_capacitance",
                     "fall_capacitance", "capacitance", "rise_charge", "fall_charge", "steps");
  for (const auto& pin : record.input_capacitance)
    out << fmt::format("  {:<6} {:<16} {:>16.4f} {:>16.4f} {:>11.4f} {:>12.4f} {:>12.4f} {:>6}\n", pin.pin,
                       "\"" + pin.when + "\"", 1000 * pin.rise.capacitance_pf, 1000 * pin.fall.capacitance_pf,
                       500 * (pin.rise.capacitance_pf + pin.fall.capacitance_pf),
                       1000 * pin.rise.charge_capacitance_pf, 1000 * pin.fall.charge_capacitance_pf,
                       pin.rise.steps + pin.fall.steps);
  if (record.input_capacitance.empty()) out << "  none measured\n";

  if (!record.constraint_points.empty())
    write_constraint_points(out, "Setup and hold at one point (ps, transitions ns): bisection by pushout and by "
                                 "pass-fail, and the kit's table value at the same point beside them",
                            record.constraint_points);
  if (!record.constraint_tables.empty()) write_constraint_tables(out, record.constraint_tables);

  // Midpoint check and the points it added
  out << "\nMidpoint check: each grid cell's midpoint run directly against the bilinear value of every table\n";
  out << "  started from a settled grid of the control file, with no midpoint round of that grid:";
  std::string settled;
  for (const auto& [related_pin, output_pin] : record.settled)
    settled += (settled.empty() ? " " : ", ") + related_pin + " -> " + output_pin;
  out << (settled.empty() ? " none" : settled) << "\n";
  // The written tables' own checks are those at midpoints of the final
  // grid's cells; a check of a cell that was split later is left out
  std::map<std::pair<std::string, std::string>, const Table2D*> final_grid;
  for (const auto& pin : record.model.pins)
    for (const auto& timing : pin.timing)
      if (!timing.tables.empty()) final_grid.emplace(std::make_pair(timing.related_pin, pin.name), &timing.tables.begin()->second);
  auto is_cell_midpoint = [](const std::vector<double>& axis, double value) {
    for (std::size_t index = 0; index + 1 < axis.size(); ++index)
      if (std::fabs(0.5 * (axis[index] + axis[index + 1]) - value) <= 1e-12 * std::fabs(value)) return true;
    return false;
  };
  auto of_written_tables = [&](const MidpointCheck& check) {
    auto grid = final_grid.find({check.related_pin, check.output_pin});
    return grid != final_grid.end() && is_cell_midpoint(grid->second->index_1, check.slew_ns) &&
           is_cell_midpoint(grid->second->index_2, check.load_pf);
  };
  std::map<int, std::pair<std::size_t, std::size_t>> per_round;  // round -> (entries, past the threshold)
  auto share = [](const MidpointCheck& check) { return std::fabs(check.table_ns - check.direct_ns) / check.allowed_ns; };
  const MidpointCheck* worst = nullptr;
  for (const auto& check : record.midpoints) {
    auto& [checked, missed] = per_round[check.round];
    ++checked;
    if (!check.passed()) ++missed;
    if (of_written_tables(check) && (!worst || share(check) > share(*worst))) worst = &check;
  }
  for (const auto& [round, counts] : per_round)
    out << fmt::format("  round {}: {} entries, {} past the refinement threshold\n", round, counts.first,
                       counts.second);
  if (worst)
    out << fmt::format("  largest error of the written tables: {} -> {} {} when \"{}\" at slew {:.5g} ns, load {:.5g} pF: "
                       "table {:.2f} ps, ngspice {:.2f} ps, {:.2f} of the refinement threshold (round {})\n",
                       worst->related_pin, worst->output_pin, worst->table, worst->when, worst->slew_ns, worst->load_pf,
                       1000 * worst->table_ns, 1000 * worst->direct_ns, share(*worst), worst->round);
  if (record.missed) {
    const MidpointCheck& miss = record.worst_miss;
    const double error_ns = std::fabs(miss.table_ns - miss.direct_ns);
    out << fmt::format("  missed ({} check) after round {}: {} -> {} {} when \"{}\" at slew {:.5g} ns, load {:.5g} pF: "
                       "table {:.2f} ps, ngspice {:.2f} ps, error {:.2f} ps, {:.2f} of the bound of {:.2f} ps\n",
                       record.miss_check, miss.round, miss.related_pin, miss.output_pin, miss.table, miss.when,
                       miss.slew_ns, miss.load_pf, 1000 * miss.table_ns, 1000 * miss.direct_ns, 1000 * error_ns,
                       error_ns / record.worst_miss_bound_ns, 1000 * record.worst_miss_bound_ns);
  }
  out << "Grid points added:" << (record.added_points.empty() ? " none" : "") << "\n";
  for (const auto& point : record.added_points) out << "  " << point << "\n";

  // Unseen points: each pin pair's last draw judges the written tables
  out << "\nUnseen points: the written tables at points no refinement used, against the whole bound\n";
  std::map<std::pair<std::string, std::string>, int> last_round;
  std::map<int, std::pair<std::size_t, std::size_t>> per_unseen_round;  // round -> (entries, past the bound)
  for (const auto& check : record.unseen) {
    int& round = last_round[{check.point.related_pin, check.point.output_pin}];
    round = std::max(round, check.point.round);
    auto& [checked, missed] = per_unseen_round[check.point.round];
    ++checked;
    if (!check.point.passed()) ++missed;
  }
  for (const auto& [round, counts] : per_unseen_round)
    out << fmt::format("  unseen round {}: {} entries, {} past the bound\n", round, counts.first, counts.second);
  if (record.unseen.empty()) out << "  none run\n";

  // Worst of each written table, with the regression's error beside it
  struct Worst {
    const UnseenCheck* table = nullptr;
    const UnseenCheck* regression = nullptr;
  };
  std::map<std::string, Worst> worst_of;
  auto key_of = [](const MidpointCheck& point) {
    return fmt::format("{} -> {} {} when \"{}\"", point.related_pin, point.output_pin, point.table, point.when);
  };
  auto error_share = [](const MidpointCheck& point) {
    return std::fabs(point.table_ns - point.direct_ns) / point.allowed_ns;
  };
  auto regression_share = [](const UnseenCheck& check) {
    return std::fabs(check.regression_ns - check.point.direct_ns) / check.point.allowed_ns;
  };
  for (const auto& check : record.unseen) {
    if (check.point.round != last_round.at({check.point.related_pin, check.point.output_pin})) continue;
    Worst& worst = worst_of[key_of(check.point)];
    if (!worst.table || error_share(check.point) > error_share(worst.table->point)) worst.table = &check;
    if (check.has_regression && (!worst.regression || regression_share(check) > regression_share(*worst.regression)))
      worst.regression = &check;
  }
  if (!worst_of.empty())
    out << "  worst error of each written table (share of the bound; the regression's worst beside a delay)\n";
  for (const auto& [key, worst] : worst_of) {
    const MidpointCheck& point = worst.table->point;
    out << fmt::format("  {}: {:.2f} at slew {:.5g} ns, load {:.5g} pF (table {:.2f} ps, ngspice {:.2f} ps)", key,
                       error_share(point), point.slew_ns, point.load_pf, 1000 * point.table_ns,
                       1000 * point.direct_ns);
    if (worst.regression)
      out << fmt::format("; regression {:.2f} at slew {:.5g} ns, load {:.5g} pF ({:.2f} ps against {:.2f} ps)",
                         regression_share(*worst.regression), worst.regression->point.slew_ns,
                         worst.regression->point.load_pf, 1000 * worst.regression->regression_ns,
                         1000 * worst.regression->point.direct_ns);
    out << "\n";
  }

  // Load-delay regression of every written delay table
  out << "\nLoad-delay regression: cell_rise and cell_fall = d0 + R * total_output_net_capacitance, per "
         "input_net_transition row\n";
  for (const auto& pin : record.model.pins)
    for (const auto& timing : pin.timing)
      for (const char* name : {"cell_rise", "cell_fall"}) {
        auto table = timing.tables.find(name);
        if (table == timing.tables.end()) continue;
        out << fmt::format("\n{} -> {} {} when \"{}\"\n", timing.related_pin, pin.name, name, timing.when);
        out << fmt::format("  {:>10} {:>10} {:>10} {:>9}  residuals (ps, in load order)\n", "slew_ns", "d0_ps",
                           "R_kohm", "R^2");
        const std::vector<LoadDelayLine> rows = fit_table_rows(table->second);
        for (std::size_t row = 0; row < rows.size(); ++row) {
          out << fmt::format("  {:>10.7f} {:>10.2f} {:>10.4f} {:>9.6f} ", table->second.index_1[row],
                             1000 * rows[row].intercept_ns, rows[row].slope_kohm, rows[row].r_squared);
          for (double residual_ns : rows[row].residuals_ns) out << fmt::format(" {:.2f}", 1000 * residual_ns);
          out << "\n";
        }
      }

  out << "\nWritten timing groups (no `when`: entry-wise slowest of the group's states)\n";
  for (const auto& pin : record.model.pins)
    for (const auto& timing : pin.timing)
      out << fmt::format("  {} -> {} {} {} when \"{}\"\n", timing.related_pin, pin.name,
                         liberty_name(timing.timing_sense), timing.timing_type, timing.when);
  if (!out) throw Error("can't write report " + path);
}

}  // namespace ct
