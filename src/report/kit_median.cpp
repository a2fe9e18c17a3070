// ---------------------------------------------------------------------------
// kit_median.cpp - each cell's median error against the kit's tables
// ---------------------------------------------------------------------------
#include "report/kit_median.h"

#include <glob.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <set>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "core/text_file.h"
#include "core/types.h"
#include "liberty/parser.h"
#include "liberty/signoff_config.h"
#include "report/signoff_report.h"
#include "spec/corners.h"
#include "spec/defaults.h"

namespace fs = std::filesystem;

namespace ct {

namespace {

const std::set<std::string> delay_and_slew_tables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
const std::set<std::string> constraint_tables = {"rise_constraint", "fall_constraint"};

// Files of one lib pattern, sorted; a pattern that names none throws
std::vector<std::string> library_files(const std::string& pattern, const std::string& corner) {
  glob_t found{};
  const int status = glob(pattern.c_str(), 0, nullptr, &found);
  std::vector<std::string> files;
  for (std::size_t index = 0; status == 0 && index < found.gl_pathc; ++index) files.push_back(found.gl_pathv[index]);
  globfree(&found);
  if (files.empty()) throw Error("corner " + corner + ": lib " + pattern + " names no file");
  std::sort(files.begin(), files.end());
  return files;
}

std::vector<std::string> library_cells(const SignoffCorner& corner) {
  std::vector<std::string> cells;
  for (const std::string& pattern : corner.lib_patterns)
    for (const std::string& file : library_files(pattern, corner.name)) {
      const LibertyGroup library = read_liberty_file(file);
      for (const LibertyGroup* cell : library.find_groups("cell"))
        if (std::find(cells.begin(), cells.end(), cell->name()) == cells.end()) cells.push_back(cell->name());
    }
  return cells;
}

// Figures of signoff's report.json of the run
nlohmann::ordered_json report_figures(const std::string& path) {
  nlohmann::ordered_json report = read_signoff_report(path);
  if (!report.contains("figures") || !report["figures"].is_object())
    throw Error("signoff report " + path + " has no figures");
  return report["figures"];
}

// "extracted" or "plain", as signoff's figure kit_median_error_CORNER_KIND_pct
// names the netlists it judged at the corner
std::string judged_netlists(const nlohmann::ordered_json& figures, const std::string& corner, const std::string& path) {
  std::vector<std::string> kinds;
  for (const char* kind : {"extracted", "plain"})
    if (figures.contains("kit_median_error_" + corner + "_" + kind + "_pct")) kinds.push_back(kind);
  if (kinds.size() != 1)
    throw Error(fmt::format("signoff report {} gives {} kit medians at {}, not one", path, kinds.size(), corner));
  return kinds.front();
}

// A path under the folder that the command runs in (the project's root) is
// shown relative to it, so that a row copied from the output names no machine
std::string shown_path(const std::string& path) {
  const fs::path relative = fs::path(path).lexically_relative(fs::current_path());
  return relative.empty() || *relative.begin() == ".." ? path : relative.string();
}

}  // namespace

double median_of(std::vector<double> values) {
  if (values.empty()) throw Error("median of no values");
  for (double value : values)
    if (!std::isfinite(value)) throw Error(fmt::format("median of a value that is {}", value));
  std::sort(values.begin(), values.end());
  const std::size_t middle = values.size() / 2;
  return values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
}

std::vector<CellKitMedian> cell_kit_medians(const std::vector<ReferenceRow>& rows) {
  std::vector<std::string> order;
  std::map<std::string, std::vector<double>> errors_pct;
  std::map<std::string, std::size_t> constraint_entries;
  for (const ReferenceRow& row : rows) {
    if (!errors_pct.count(row.cell) && !constraint_entries.count(row.cell)) order.push_back(row.cell);
    if (constraint_tables.count(row.table)) {
      ++constraint_entries[row.cell];
      continue;
    }
    if (!delay_and_slew_tables.count(row.table))
      throw Error(row.at + "table '" + row.table + "' is neither a delay, a slew nor a constraint");
    if (row.kit_ps == 0) throw Error(row.at + "kit_ps is 0, so the error in percent has no value");
    errors_pct[row.cell].push_back(100.0 * std::fabs(row.own_ps - row.kit_ps) / std::fabs(row.kit_ps));
  }

  std::vector<CellKitMedian> medians;
  for (const std::string& cell : order) {
    auto errors = errors_pct.find(cell);
    if (errors == errors_pct.end()) throw Error("cell " + cell + " has constraint rows only, no delay or slew");
    CellKitMedian median;
    median.cell = cell;
    median.entries = errors->second.size();
    median.constraint_entries = constraint_entries[cell];
    median.median_error_pct = median_of(errors->second);
    medians.push_back(median);
  }
  return medians;
}

std::vector<CellMedianVerdict> judge_cell_medians(const std::vector<CellKitMedian>& medians,
                                                  const std::vector<std::string>& library_cells, double bound_pct,
                                                  const std::string& csv_path) {
  if (!(bound_pct > 0)) throw Error(fmt::format("kit median bound of {}%", bound_pct));
  std::map<std::string, const CellKitMedian*> by_cell;
  for (const CellKitMedian& median : medians) {
    if (std::find(library_cells.begin(), library_cells.end(), median.cell) == library_cells.end())
      throw Error(csv_path + " holds " + median.cell + ", which the library lacks");
    by_cell[median.cell] = &median;
  }

  std::vector<CellMedianVerdict> verdicts;
  for (const std::string& cell : library_cells) {
    auto found = by_cell.find(cell);
    if (found == by_cell.end()) throw Error(csv_path + " holds no delay or slew of " + cell + ", a cell of the library");
    CellMedianVerdict verdict;
    verdict.median = *found->second;
    verdict.passes = verdict.median.median_error_pct <= bound_pct;
    verdicts.push_back(verdict);
  }
  return verdicts;
}

bool KitMedianReport::passes() const {
  for (const CornerKitMedians& corner : corners)
    for (const CellMedianVerdict& verdict : corner.cells)
      if (!verdict.passes) return false;
  return true;
}

std::string KitMedianReport::text() const {
  std::string text = fmt::format("kit median per cell, {} ({} netlists, bound {:g}%)\n", configuration, netlists,
                                 bound_pct);
  std::string rows;
  for (const CornerKitMedians& corner : corners) {
    if (!corner.judged) {
      text += fmt::format("  {}: not judged, {}\n", corner.corner, corner.note);
      continue;
    }
    for (const CellMedianVerdict& verdict : corner.cells) {
      text += fmt::format("  {:<12} {:<28} {:>7.2f}%  {:>5} entries  {}\n", corner.corner, verdict.median.cell,
                          verdict.median.median_error_pct, verdict.median.entries,
                          verdict.passes ? "pass" : "MISS");
      if (!verdict.passes)
        rows += fmt::format("  {}:liberty:{}/{}/present  kit median {:.2f}% past the {:g}% bound of {} netlists "
                            "({})\n",
                            configuration, verdict.median.cell, corner.corner, verdict.median.median_error_pct,
                            bound_pct, netlists, shown_path(corner.csv_path));
    }
  }
  if (!rows.empty()) text += "each missed cell is left out of the library by its row in signoff/pending:\n" + rows;
  return text;
}

KitMedianReport check_kit_medians(const KitMedianRequest& request) {
  const SignoffConfiguration configuration =
      read_signoff_configuration(request.configuration_path, request.project_root);
  KitMedianReport report;
  report.configuration = configuration.name;
  report.netlists = configuration.extracted ? "extracted" : "plain";
  const char* limit = configuration.extracted ? "reference_extracted_pct" : "reference_plain_pct";
  report.bound_pct = configuration.extracted ? kit_median_bound_extracted_pct : kit_median_bound_plain_pct;
  auto tightened = configuration.limits.find(limit);
  if (tightened != configuration.limits.end()) report.bound_pct = std::min(report.bound_pct, tightened->second);

  // Corners of the kit
  const Defaults defaults = read_defaults(request.control_files);
  std::map<std::string, std::string> kit_libs;
  for (const CornerSpec& corner : read_corners(request.corners_files, defaults.kit))
    kit_libs[corner.corner.name] = corner.corner.kit_lib;

  const std::string out = request.signoff_out.empty()
                              ? absolute_path_under("build/signoff", request.project_root)
                              : absolute_path_under(request.signoff_out, request.project_root);
  if (configuration.corners.empty()) throw Error(request.configuration_path + " has no [[corner]]");
  for (const SignoffCorner& corner : configuration.corners) {
    CornerKitMedians judged;
    judged.corner = corner.name;
    judged.csv_path = out + "/" + configuration.name + "/models/reference." + corner.name + ".csv";
    auto kit_lib = kit_libs.find(corner.name);
    if (kit_lib == kit_libs.end())
      throw Error(request.configuration_path + ": corner " + corner.name + " is not in the corner set");
    const bool csv_exists = fs::exists(judged.csv_path);

    // The CSV exactly where a kit table meets a library
    if (kit_lib->second.empty() || corner.lib_patterns.empty()) {
      judged.note = kit_lib->second.empty() ? "the kit ships no table at this corner"
                                            : "the corner's lib is dropped (left out whole)";
      if (csv_exists)
        throw Error(judged.csv_path + " exists, but " + judged.note + ", so it is not of this run's library");
      report.corners.push_back(judged);
      continue;
    }
    const std::vector<std::string> cells = library_cells(corner);
    if (!csv_exists)
      throw Error("no reference CSV " + judged.csv_path + ", though the kit ships " + corner.name +
                  "; run signoff run " + request.configuration_path + " first");

    // The kind of netlist that signoff judged must be the configuration's
    const std::string report_path = out + "/" + configuration.name + "/report.json";
    const std::string judged_as = judged_netlists(report_figures(report_path), corner.name, report_path);
    if (judged_as != report.netlists)
      throw Error(fmt::format("signoff judged the {} netlists of {} at {} as {}, which this check does not follow",
                              report.netlists, configuration.name, corner.name, judged_as));

    judged.cells = judge_cell_medians(cell_kit_medians(read_reference_rows(judged.csv_path)), cells,
                                      report.bound_pct, judged.csv_path);
    judged.judged = true;
    report.corners.push_back(judged);
  }
  return report;
}

}  // namespace ct
