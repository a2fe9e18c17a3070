// ---------------------------------------------------------------------------
// path_check.cpp - path delays of OpenSTA against ngspice
// ---------------------------------------------------------------------------
#include "paths/path_check.h"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <fmt/format.h>

namespace ct {

namespace {

// cell_rise, or cell_fall where the arc has no rising output (a clear)
const Table2D& delay_table(const std::map<std::string, KitCell>& library, const PathStage& stage) {
  const TimingGroup& group =
      library_cell(library, stage.cell).timing(stage.output_pin, stage.input_pin, stage.sense, stage.when);
  auto found = group.tables.find("cell_rise");
  if (found == group.tables.end() && stage.sequential()) found = group.tables.find("cell_fall");
  if (found == group.tables.end())
    throw Error("path: " + stage.cell + " " + stage.input_pin + " -> " + stage.output_pin + " has no cell_rise" +
                (stage.sequential() ? " or cell_fall table" : " table"));
  return found->second;
}

std::vector<double> end_interval_midpoints(const std::vector<double>& axis, const std::string& what) {
  if (axis.size() < 2) throw Error("path: " + what + " has fewer than two entries");
  const std::size_t last = axis.size() - 1;
  return {(axis[0] + axis[1]) / 2, (axis[last - 1] + axis[last]) / 2};
}

// What a row's launch edge belongs to: the input port, or the flop output
std::string launch_label(const TimedPath& path) {
  return path.spec.launched_by_flop() ? path.points.front().pin : "input";
}

std::string text_row(const std::vector<std::string>& cells, const std::vector<int>& widths) {
  std::string line;
  for (std::size_t column = 0; column < cells.size(); ++column)
    line += fmt::format(column == 0 ? "{:<{}}" : "  {:>{}}", cells[column], widths[column]);
  return line + "\n";
}

}  // namespace

std::string row_launch(const PathDelayRow& row) {
  return (row.launch_point.empty() ? "input" : row.launch_point) + " " + edge_name(row.launch_edge);
}

bool PathDelayRow::passed() const { return std::fabs(error_pct()) <= kPathBoundPct; }

bool PathEstimateRow::passed() const { return std::fabs(difference_pct()) <= kEstimateBoundPct; }

std::size_t worst_path_row(const std::vector<PathDelayRow>& rows) {
  if (rows.empty()) throw Error("no path delay to judge");
  std::size_t worst = 0;
  for (std::size_t index = 1; index < rows.size(); ++index)
    if (std::fabs(rows[index].error_pct()) > std::fabs(rows[worst].error_pct())) worst = index;
  return worst;
}

PathSpiceRecords read_path_records(const std::vector<CtRecord>& records, const TimedPath& path,
                                   const std::vector<double>& slews_ns, const std::vector<double>& loads_pf,
                                   const std::string& source) {
  const std::string where = source + ": path " + path.spec.name;
  PathSpiceRecords by_setting;
  for (const CtRecord& record : records) {
    auto value = [&](const std::string& key) {
      auto found = record.find(key);
      if (found == record.end()) throw Error(where + ": a CT line has no " + key);
      return found->second;
    };
    const double slew_ns = value("slew_ns");
    const double load_pf = value("load_pf");
    std::pair<double, double> key{-1, -1};
    for (double slew : slews_ns)
      for (double load : loads_pf)
        if (same_setting(slew, slew_ns) && same_setting(load, load_pf)) key = {slew, load};
    if (key.first < 0) throw Error(fmt::format("{}: slew {} ns, load {} pF was not asked for", where, slew_ns, load_pf));
    for (std::size_t number = 1; number <= path.points.size(); ++number)
      for (Edge launch_edge : path.launch_edges()) {
        const char* edge = edge_name(launch_edge);
        const double arrival_ns = value(fmt::format("on_{}_{}_ns", edge, number));
        if (!(arrival_ns > 0))
          throw Error(fmt::format("{}: point {} ({}) on {} {} arrives at {} ns at slew {} ns, load {} pF", where,
                                  number, path.points[number - 1].pin, launch_label(path), edge, arrival_ns, slew_ns,
                                  load_pf));
      }
    if (!by_setting.emplace(key, record).second)
      throw Error(fmt::format("{}: slew {} ns, load {} pF given twice", where, slew_ns, load_pf));
  }
  if (by_setting.size() != slews_ns.size() * loads_pf.size())
    throw Error(fmt::format("{}: {} slew and load pairs where {} were run", where, by_setting.size(),
                            slews_ns.size() * loads_pf.size()));
  return by_setting;
}

double spice_arrival_ns(const PathSpiceRecords& records, std::size_t index, Edge launch_edge, double slew_ns,
                        double load_pf) {
  auto found = records.find({slew_ns, load_pf});
  if (found == records.end()) throw Error(fmt::format("no ngspice arrivals at slew {} ns, load {} pF", slew_ns, load_pf));
  const std::string key = fmt::format("on_{}_{}_ns", edge_name(launch_edge), index + 1);
  auto value = found->second.find(key);
  if (value == found->second.end()) throw Error("no ngspice arrival " + key);
  return value->second;
}

PathResult compare_path(const TimedPath& path, const std::map<std::string, KitCell>& library,
                        const std::vector<double>& slews_ns, const std::vector<double>& loads_pf,
                        const PathSpiceRecords& spice, const StaArrivals& sta) {
  PathResult result;
  result.path = path;
  result.slews_ns = slews_ns;
  result.loads_pf = loads_pf;
  const std::size_t end = path.points.size() - 1;
  const std::string launch_point = path.spec.launched_by_flop() ? path.points.front().pin : "";
  for (double slew_ns : slews_ns)
    for (double load_pf : loads_pf)
      for (Edge launch_edge : path.launch_edges()) {
        const Edge input_edge = path.input_edge(launch_edge);
        PathDelayRow row;
        row.path = path.spec.name;
        row.input_edge = input_edge;
        row.launch_edge = launch_edge;
        row.launch_point = launch_point;
        row.output_edge = path.edge_at(path.points[end], launch_edge);
        row.slew_ns = slew_ns;
        row.load_pf = load_pf;
        row.spice_ns = spice_arrival_ns(spice, end, launch_edge, slew_ns, load_pf);
        row.sta_ns = sta_arrival_ns(sta, path, path.points[end], launch_edge, slew_ns, load_pf);
        if (!(row.spice_ns > 0 && row.sta_ns > 0))
          throw Error(fmt::format("path {}: a path delay is not positive (ngspice {} ns, sta {} ns)", path.spec.name,
                                  row.spice_ns, row.sta_ns));
        result.rows.push_back(row);

        for (std::size_t index = 0; index < path.points.size(); ++index) {
          const PathPoint& point = path.points[index];
          result.points.push_back({point.pin, input_edge, path.edge_at(point, launch_edge), slew_ns, load_pf,
                                   spice_arrival_ns(spice, index, launch_edge, slew_ns, load_pf),
                                   sta_arrival_ns(sta, path, point, launch_edge, slew_ns, load_pf), launch_edge});
        }

        if (path.wires.empty()) {
          PathEstimateRow estimate;
          estimate.input_edge = input_edge;
          estimate.launch_edge = launch_edge;
          estimate.slew_ns = slew_ns;
          estimate.load_pf = load_pf;
          estimate.estimate = estimate_path(path, library, launch_edge, slew_ns, load_pf);
          estimate.sta_ns = row.sta_ns;
          result.estimates.push_back(estimate);
        }
      }
  return result;
}

std::string path_left_out_reason(const PathSpec& spec, const VerilogModule& module,
                                 const std::vector<std::string>& library_cells, const LibertyPending& pending,
                                 const std::string& database_folder) {
  std::string reason;
  for (const VerilogInstance& instance : module.instances) {
    bool present = false;
    for (const std::string& cell : library_cells) present = present || cell == instance.cell;
    if (present || reason.find(instance.cell) != std::string::npos) continue;
    auto row = pending.cells.find(instance.cell);
    const std::string database = database_folder + "/" + instance.cell + ".json";
    std::string why;
    if (row != pending.cells.end())
      why = instance.cell + " is left out (" + row->second + ")";
    else if (!database_folder.empty() && !std::filesystem::exists(database))
      why = instance.cell + " is not characterised in this kind and corner (no " + database + ")";
    else
      throw Error("path " + spec.name + ": cell " + instance.cell +
                  " is not in the library and no present row of the pending list leaves it out" +
                  (database_folder.empty() ? "" : ", although " + database + " exists"));
    reason += (reason.empty() ? "" : "; ") + why;
  }
  return reason.empty() ? "" : "path " + spec.name + ": " + reason;
}

void check_spef_fixture(const PathSpec& spec, const std::string& expected, const std::string& paths_file) {
  std::ifstream in(spec.spef_path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  if (!in) throw Error("path " + spec.name + ": SPEF " + spec.spef_path + " cannot be read");
  if (text.str() != expected)
    throw Error("path " + spec.name + ": " + spec.spef_path + " is not what the wires of " + paths_file +
                " give; run celltiming paths --write-spef and commit it");
}

std::pair<std::vector<double>, std::vector<double>> path_settings(const TimedPath& path,
                                                                  const std::map<std::string, KitCell>& library) {
  if (path.stages.empty()) throw Error("path " + path.spec.name + " has no stage");
  const Table2D& first = delay_table(library, path.stages.front());
  const Table2D& last = delay_table(library, path.stages.back());
  return {end_interval_midpoints(first.index_1, path.stages.front().instance + " index_1"),
          end_interval_midpoints(last.index_2, path.stages.back().instance + " index_2")};
}

std::string path_report_text(const std::vector<PathResult>& results, const std::vector<std::string>& left_out,
                             const std::string& kind, const std::string& corner, const std::string& provenance) {
  std::string text = "Timed paths, " + kind + " netlists, " + corner + "\n" + provenance + "\n\n";
  text += fmt::format("Bound: the worst path error may be {}% of the ngspice delay; own lookups must agree with "
                      "OpenSTA within {}%.\n\n",
                      kPathBoundPct, kEstimateBoundPct);

  std::vector<PathDelayRow> all_rows;
  for (const PathResult& result : results) {
    const TimedPath& path = result.path;
    const bool flop_launch = path.spec.launched_by_flop();
    text += "Path " + path.spec.name + " (" + path.spec.verilog_path + "), " + path.spec.from_port + " -> " +
            path.spec.to_port;
    if (flop_launch)
      text += fmt::format(", launched by the {} of {} (clock port {}, data port {})",
                          launch_name(path.spec.launch), path.stages.front().instance, path.spec.clock_port,
                          path.spec.data_port);
    text += "\n";
    for (const PathStage& stage : path.stages) {
      if (stage.sequential()) {
        std::string disabled;
        for (const std::string& pin : stage.disabled_pins) disabled += "; " + pin + " -> " + stage.output_pin + " disabled";
        text += fmt::format("  stage {} {} {} -> {} {} {} (OpenSTA: {}{})\n", stage.instance, stage.cell,
                            stage.input_pin, stage.output_pin, stage.timing_type, liberty_name(stage.sense),
                            sta_arc_type(stage.timing_type), disabled);
        continue;
      }
      text += fmt::format("  stage {} {} {} -> {} {}, arc when \"{}\" (OpenSTA: {})\n", stage.instance, stage.cell,
                          stage.input_pin, stage.output_pin, liberty_name(stage.sense), stage.when,
                          sta_condition(stage.when));
    }
    for (const PathWire& wire : path.wires)
      text += fmt::format("  wire {} from {}/{} to {}/{}: {} ohm, {} fF in {} segments ({})\n", wire.net,
                          wire.driver_instance, wire.driver_pin, wire.load_instance, wire.load_pin,
                          wire.resistance_ohm, wire.capacitance_ff, wire.segments, path.spec.spef_path);

    if (flop_launch) {
      const std::vector<int> widths = {10, 11, 11, 9, 9, 10, 10, 9, 6};
      text += text_row({"input", launch_label(path), "output", "slew_ns", "load_pf", "ngspice_ns", "sta_ns", "error_%",
                        ""},
                       widths);
      for (const PathDelayRow& row : result.rows)
        text += text_row({edge_name(row.input_edge), edge_name(row.launch_edge), edge_name(row.output_edge),
                          fmt::format("{:.4f}", row.slew_ns), fmt::format("{:.5f}", row.load_pf),
                          fmt::format("{:.5f}", row.spice_ns), fmt::format("{:.5f}", row.sta_ns),
                          fmt::format("{:+.2f}", row.error_pct()), row.passed() ? "ok" : "MISS"},
                         widths);
    } else {
      const std::vector<int> widths = {10, 11, 9, 9, 10, 10, 9, 6};
      text += text_row({"input", "output", "slew_ns", "load_pf", "ngspice_ns", "sta_ns", "error_%", ""}, widths);
      for (const PathDelayRow& row : result.rows)
        text += text_row({edge_name(row.input_edge), edge_name(row.output_edge), fmt::format("{:.4f}", row.slew_ns),
                          fmt::format("{:.5f}", row.load_pf), fmt::format("{:.5f}", row.spice_ns),
                          fmt::format("{:.5f}", row.sta_ns), fmt::format("{:+.2f}", row.error_pct()),
                          row.passed() ? "ok" : "MISS"},
                         widths);
    }
    all_rows.insert(all_rows.end(), result.rows.begin(), result.rows.end());

    text += "  arrivals along the path (ngspice / sta, ns):\n";
    for (const PathPointRow& point : result.points)
      text += fmt::format("    {} {} slew {:.4f} load {:.5f}: {} {} {:.5f} / {:.5f}\n", launch_label(path),
                          edge_name(point.launch_edge), point.slew_ns, point.load_pf, point.pin, edge_name(point.edge),
                          point.spice_ns, point.sta_ns);
    if (result.estimates.empty()) {
      text += "  own lookups: not made, because the path has a wire\n";
    } else {
      text += "  own lookups against OpenSTA (ns):\n";
      for (const PathEstimateRow& estimate : result.estimates)
        text += fmt::format("    {} {} slew {:.4f} load {:.5f}: {:.6f} / {:.6f}, {:+.3f}% {}\n", launch_label(path),
                            edge_name(estimate.launch_edge), estimate.slew_ns, estimate.load_pf,
                            estimate.estimate.arrival_ns, estimate.sta_ns, estimate.difference_pct(),
                            estimate.passed() ? "ok" : "MISS");
      for (const PathEstimateRow& estimate : result.estimates)
        if (!estimate.passed())
          for (const StageLookup& stage : estimate.estimate.stages)
            text += fmt::format("      {} {}: slew {:.6f} load {:.6f}: delay {:.6f} transition {:.6f}\n", stage.instance,
                                edge_name(stage.output_edge), stage.input_slew_ns, stage.load_pf, stage.delay_ns,
                                stage.output_slew_ns);
    }
    text += "\n";
  }
  for (const std::string& reason : left_out) text += "Left out: " + reason + "\n";

  if (all_rows.empty()) {
    text += "No path was run.\n";
  } else {
    const PathDelayRow& worst = all_rows[worst_path_row(all_rows)];
    std::size_t missed = 0;
    for (const PathDelayRow& row : all_rows) missed += row.passed() ? 0 : 1;
    text += fmt::format("Worst: {:+.2f}% on {} ({}, slew {:.4f} ns, load {:.5f} pF) over {} paths and {} "
                        "delays; {} delays miss the bound.\n",
                        worst.error_pct(), worst.path, row_launch(worst), worst.slew_ns, worst.load_pf,
                        results.size(), all_rows.size(), missed);
  }
  return text;
}

void check_path_results(const std::vector<PathResult>& results) {
  std::string misses;
  for (const PathResult& result : results) {
    for (const PathDelayRow& row : result.rows)
      if (!row.passed())
        misses += fmt::format("\n  {} {} slew {} ns load {} pF: ngspice {:.5f} ns, sta {:.5f} ns, {:+.2f}%", row.path,
                              row_launch(row), row.slew_ns, row.load_pf, row.spice_ns, row.sta_ns, row.error_pct());
    for (const PathEstimateRow& estimate : result.estimates)
      if (!estimate.passed())
        misses += fmt::format("\n  {} {} {} slew {} ns load {} pF: own lookups {:.6f} ns, sta {:.6f} ns, {:+.3f}% "
                              "(bound {}%)",
                              result.path.spec.name, launch_label(result.path), edge_name(estimate.launch_edge),
                              estimate.slew_ns, estimate.load_pf, estimate.estimate.arrival_ns, estimate.sta_ns,
                              estimate.difference_pct(), kEstimateBoundPct);
  }
  if (!misses.empty())
    throw Error(fmt::format("timed paths miss the {}% bound or the own lookups disagree with sta:{}", kPathBoundPct,
                            misses));
}

std::string path_report_csv(const std::vector<PathResult>& results, const std::string& kind, const std::string& corner) {
  std::string text = "path,kind,corner,input_edge,output_edge,slew_ns,load_pf,spice_ns,sta_ns,error_pct\n";
  for (const PathResult& result : results)
    for (const PathDelayRow& row : result.rows)
      text += fmt::format("{},{},{},{},{},{},{},{},{},{:.4f}\n", row.path, kind, corner, edge_name(row.input_edge),
                          edge_name(row.output_edge), row.slew_ns, row.load_pf, row.spice_ns, row.sta_ns,
                          row.error_pct());
  return text;
}

}  // namespace ct
