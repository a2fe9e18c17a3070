// ---------------------------------------------------------------------------
// histogram.cpp - error histograms in text and PNG
// ---------------------------------------------------------------------------
#include "report/histogram.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>

#include <fmt/format.h>

#include "core/command.h"
#include "core/text_file.h"
#include "core/types.h"
#include "db/database.h"
#include "report/csv_table.h"
#include "report/reference_csv.h"

namespace ct {

namespace fs = std::filesystem;

namespace {

// ---------------------------------------------------------------------------
// Path CSV
// ---------------------------------------------------------------------------

const char* const path_header = "path,kind,corner,input_edge,output_edge,slew_ns,load_pf,spice_ns,sta_ns,error_pct";
constexpr std::size_t path_fields = 10;

// ---------------------------------------------------------------------------
// Text table
// ---------------------------------------------------------------------------

std::string bin_label(double low, double high) { return fmt::format("[{:g}, {:g})", low, high); }

std::string below_label(const Histogram& histogram) {
  return fmt::format("below (< {:g})", histogram.edges.front());
}

std::string above_label(const Histogram& histogram) {
  return fmt::format("above (>= {:g})", histogram.edges.back());
}

// Row labels and counts of every column, below and above included
struct Rows {
  std::vector<std::string> labels;
  std::vector<std::vector<std::size_t>> counts;  // [row][column]
};

Rows histogram_rows(const HistogramColumns& columns) {
  if (columns.empty()) throw Error("histogram: no columns to show");
  const Histogram& first = columns.front().second;
  for (const auto& [name, histogram] : columns) {
    if (histogram.edges.size() < 2 || histogram.counts.size() + 1 != histogram.edges.size())
      throw Error("histogram: column '" + name + "' has " + std::to_string(histogram.counts.size()) +
                  " counts for " + std::to_string(histogram.edges.size()) + " edges");
    if (histogram.edges != first.edges)
      throw Error("histogram: column '" + name + "' has other edges than column '" + columns.front().first +
                  "'");
  }

  Rows rows;
  for (std::size_t bin = 0; bin < first.counts.size(); ++bin) {
    rows.labels.push_back(bin_label(first.edges[bin], first.edges[bin + 1]));
    rows.counts.emplace_back();
    for (const auto& column : columns) rows.counts.back().push_back(column.second.counts[bin]);
  }
  rows.labels.push_back(below_label(first));
  rows.counts.emplace_back();
  for (const auto& column : columns) rows.counts.back().push_back(column.second.below);
  rows.labels.push_back(above_label(first));
  rows.counts.emplace_back();
  for (const auto& column : columns) rows.counts.back().push_back(column.second.above);
  return rows;
}

// ---------------------------------------------------------------------------
// gnuplot
// ---------------------------------------------------------------------------

// Single-quoted gnuplot string; '' stands for one quote
std::string gnuplot_quoted(const std::string& text) {
  std::string quoted = "'";
  for (char character : text) quoted += character == '\'' ? std::string("''") : std::string(1, character);
  return quoted + "'";
}

// Double-quoted data-file field; gnuplot has no escape for '"' there
std::string data_quoted(const std::string& text) {
  std::string quoted = text;
  std::replace(quoted.begin(), quoted.end(), '"', '\'');
  return "\"" + quoted + "\"";
}

void write_file(const fs::path& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  if (!out) throw Error("cannot write " + path.string());
}

}  // namespace

// ---------------------------------------------------------------------------
// Binning
// ---------------------------------------------------------------------------

std::size_t Histogram::total() const {
  std::size_t sum = below + above;
  for (std::size_t count : counts) sum += count;
  return sum;
}

Histogram bin_values(const std::vector<double>& values, const std::vector<double>& edges) {
  if (edges.size() < 2) throw Error("histogram: " + std::to_string(edges.size()) + " edges, at least 2 needed");
  for (std::size_t index = 0; index < edges.size(); ++index) {
    if (!std::isfinite(edges[index])) throw Error(fmt::format("histogram: edge {} is {}", index, edges[index]));
    if (index > 0 && !(edges[index - 1] < edges[index]))
      throw Error(fmt::format("histogram: edges not strictly increasing at {:g}, {:g}", edges[index - 1],
                              edges[index]));
  }

  Histogram histogram;
  histogram.edges = edges;
  histogram.counts.assign(edges.size() - 1, 0);
  for (std::size_t index = 0; index < values.size(); ++index) {
    const double value = values[index];
    if (!std::isfinite(value)) throw Error(fmt::format("histogram: value {} is {}", index, value));
    if (value < edges.front()) {
      ++histogram.below;
    } else if (value >= edges.back()) {
      ++histogram.above;
    } else {
      const auto upper = std::upper_bound(edges.begin(), edges.end(), value);
      ++histogram.counts[static_cast<std::size_t>(upper - edges.begin()) - 1];
    }
  }
  return histogram;
}

// ---------------------------------------------------------------------------
// Reading
// ---------------------------------------------------------------------------

std::vector<double> read_reference_errors_pct(const std::string& csv_path) {
  std::vector<double> errors_pct;
  for (const ReferenceRow& row : read_reference_rows(csv_path)) {
    if (row.kit_ps == 0) throw Error(row.at + "kit_ps is 0, so the error in percent has no value");
    errors_pct.push_back(100.0 * (row.own_ps - row.kit_ps) / row.kit_ps);
  }
  return errors_pct;
}

std::vector<double> read_path_errors_pct(const std::string& csv_path) {
  std::vector<double> errors_pct;
  for (const CsvRow& row : read_csv_rows(csv_path, "path CSV", path_header, path_fields)) {
    const double spice_ns = csv_number(row.fields[7], "spice_ns", row.at);
    const double sta_ns = csv_number(row.fields[8], "sta_ns", row.at);
    if (!(spice_ns > 0)) throw Error(row.at + "spice_ns is not positive");
    errors_pct.push_back(100.0 * (sta_ns - spice_ns) / spice_ns);
  }
  return errors_pct;
}

// ---------------------------------------------------------------------------
// Text
// ---------------------------------------------------------------------------

std::string text_histograms(const std::string& title, const HistogramColumns& columns) {
  const Rows rows = histogram_rows(columns);

  // Column widths
  std::size_t label_width = std::string("error bin").size();
  for (const auto& label : rows.labels) label_width = std::max(label_width, label.size());
  std::vector<std::size_t> count_widths;
  for (const auto& [name, histogram] : columns)
    count_widths.push_back(std::max<std::size_t>({name.size(), std::to_string(histogram.total()).size(), 6}));

  // Header
  std::string text = title + "\n";
  text += fmt::format("{:<{}}", "error bin", label_width);
  for (std::size_t column = 0; column < columns.size(); ++column)
    text += fmt::format("  {:>{}}", columns[column].first, count_widths[column]);
  text += "\n";

  // Bins, below and above
  for (std::size_t row = 0; row < rows.labels.size(); ++row) {
    text += fmt::format("{:<{}}", rows.labels[row], label_width);
    for (std::size_t column = 0; column < columns.size(); ++column)
      text += fmt::format("  {:>{}}", rows.counts[row][column], count_widths[column]);
    text += "\n";
  }

  // Total
  text += fmt::format("{:<{}}", "total", label_width);
  for (std::size_t column = 0; column < columns.size(); ++column)
    text += fmt::format("  {:>{}}", columns[column].second.total(), count_widths[column]);
  return text + "\n";
}

// ---------------------------------------------------------------------------
// PNG
// ---------------------------------------------------------------------------

void plot_histograms_png(const std::string& title, const HistogramColumns& columns, const std::string& png_path) {
  const Rows rows = histogram_rows(columns);
  const fs::path png = png_path;
  if (png.extension() != ".png") throw Error("histogram plot " + png_path + ": the name must end in .png");
  const fs::path data = fs::path(png).replace_extension(".dat");
  const fs::path script = fs::path(png).replace_extension(".gp");
  if (png.has_parent_path()) fs::create_directories(png.parent_path());
  fs::remove(png);

  // Data: position, quoted label, one count column a histogram. The below
  // row is moved to the left end of the plot, ahead of the first bin.
  const std::size_t below_row = rows.labels.size() - 2;
  std::vector<std::size_t> plot_order = {below_row};
  for (std::size_t row = 0; row < below_row; ++row) plot_order.push_back(row);
  plot_order.push_back(below_row + 1);
  std::string data_text = "# position label";
  for (const auto& column : columns) data_text += " " + data_quoted(column.first);
  data_text += "\n";
  for (std::size_t position = 0; position < plot_order.size(); ++position) {
    const std::size_t row = plot_order[position];
    data_text += fmt::format("{} {}", position, data_quoted(rows.labels[row]));
    for (std::size_t count : rows.counts[row]) data_text += fmt::format(" {}", count);
    data_text += "\n";
  }
  write_file(data, data_text);

  // Script
  // The png terminal is the fallback for a gnuplot built without cairo.
  // Enhanced text is off because it would set the _ of cell and style
  // names as subscripts.
  const double group_width = 0.8;
  const double box_width = group_width / static_cast<double>(columns.size());
  std::string script_text;
  script_text += "if (strstrt(GPVAL_TERMINALS, 'pngcairo') > 0) {\n"
                 "  set terminal pngcairo size 1000,600 noenhanced\n"
                 "} else {\n"
                 "  set terminal png size 1000,600 noenhanced\n"
                 "}\n";
  script_text += "set output " + gnuplot_quoted(png.string()) + "\n";
  script_text += "set title " + gnuplot_quoted(title) + "\n";
  script_text += "set xlabel 'error bin'\n"
                 "set ylabel 'table entries'\n"
                 "set style fill solid 0.8 border -1\n"
                 "set xtics rotate by 45 right\n"
                 "set grid ytics\n"
                 "set key top right\n";
  script_text += fmt::format("set xrange [-0.5:{}]\n", static_cast<double>(rows.labels.size()) - 0.5);
  script_text += "set yrange [0:*]\n";
  script_text += "plot \\\n";
  for (std::size_t column = 0; column < columns.size(); ++column) {
    const double offset = -group_width / 2 + box_width * (static_cast<double>(column) + 0.5);
    const std::string key = fmt::format("{} ({} entries)", columns[column].first, columns[column].second.total());
    script_text += fmt::format("  {} using ($1 {:+.4f}):{}:({:.4f}){} with boxes linecolor {} title {}{}\n",
                               gnuplot_quoted(data.string()), offset, column + 3, box_width,
                               column == 0 ? ":xtic(2)" : "", column + 1, gnuplot_quoted(key),
                               column + 1 < columns.size() ? ", \\" : "");
  }
  write_file(script, script_text);

  // Run
  const std::string command = "gnuplot " + shell_quoted(script.string());
  const CommandResult run = run_command(command);
  if (!run.ran()) {
    const std::string reason = run.exit_code == 127 ? "gnuplot was not found" : "gnuplot failed";
    throw Error(fmt::format("{} on {} (exit status {}): {}", reason, script.string(), run.exit_code, run.output));
  }
  const std::string& output = run.output;
  std::error_code size_error;
  const auto png_size = fs::file_size(png, size_error);
  if (size_error || png_size == 0)
    throw Error("gnuplot ran on " + script.string() + " but left no PNG " + png_path + ": " + output);
}

namespace {

std::vector<std::string> database_paths(const std::string& db_folder) {
  std::vector<std::string> paths;
  std::error_code error;
  for (const auto& entry : fs::directory_iterator(db_folder, error))
    if (entry.path().extension() == ".json") paths.push_back(entry.path().string());
  if (error) throw Error("cannot read database folder " + db_folder + ": " + error.message());
  if (paths.empty()) throw Error("no cell database in " + db_folder);
  std::sort(paths.begin(), paths.end());
  return paths;
}

}  // namespace

std::vector<double> read_constraint_direct_errors_ps(const std::string& db_folder) {
  std::vector<double> errors_ps;
  for (const auto& path : database_paths(db_folder))
    for (const auto& table : read_database(path).constraint_tables)
      for (const auto& check : table.judging) errors_ps.push_back(1000 * (check.table_ns - check.direct_ns));
  if (errors_ps.empty()) throw Error("no constraint table with judging pairs in " + db_folder);
  return errors_ps;
}

std::vector<double> read_constraint_kit_errors_ps(const std::string& db_folder) {
  std::vector<double> errors_ps;
  for (const auto& path : database_paths(db_folder))
    for (const auto& table : read_database(path).constraint_tables)
      for (const auto& entry : table.entries)
        if (entry.kit_ns) errors_ps.push_back(1000 * (entry.liberty().bound_ns - *entry.kit_ns));
  if (errors_ps.empty()) throw Error("no constraint table entry with a kit value in " + db_folder);
  return errors_ps;
}

std::vector<double> read_unseen_errors_share(const std::string& db_folder) {
  std::vector<double> errors_share;
  for (const auto& path : database_paths(db_folder)) {
    const CellRecord record = read_database(path);
    std::map<std::pair<std::string, std::string>, int> last_round;
    for (const auto& check : record.unseen) {
      int& round = last_round[{check.point.related_pin, check.point.output_pin}];
      round = std::max(round, check.point.round);
    }
    std::size_t count = 0;
    for (const auto& check : record.unseen) {
      const MidpointCheck& point = check.point;
      if (point.round != last_round.at({point.related_pin, point.output_pin})) continue;
      if (!(point.allowed_ns > 0))
        throw Error(path + ": unseen check with allowed_ns " + std::to_string(point.allowed_ns));
      errors_share.push_back((point.table_ns - point.direct_ns) / point.allowed_ns);
      ++count;
    }
    if (count == 0) throw Error(path + ": no unseen check");
  }
  return errors_share;
}

}  // namespace ct
