// ---------------------------------------------------------------------------
// histogram_command.cpp - the celltiming histogram subcommand
// ---------------------------------------------------------------------------
#include "report/histogram_command.h"

#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>
#include <set>
#include <string>
#include <vector>

#include "core/types.h"
#include "report/histogram.h"

namespace ct {

namespace {

struct HistogramRequest {
  std::string title;                   // --title
  std::vector<std::string> csv_specs;  // --csv NAME=PATH, in the order given
  std::vector<std::string> unseen_specs;  // --unseen NAME=DB_FOLDER
  std::vector<std::string> path_specs;    // --paths NAME=PATH
  std::vector<std::string> constraint_direct_specs;  // --constraint-direct NAME=DB_FOLDER
  std::vector<std::string> constraint_kit_specs;     // --constraint-kit NAME=DB_FOLDER
  std::string output_path;             // -o
  std::string png_path;                // --png, "" when not given
};

std::pair<std::string, std::string> name_and_path(const std::string& spec) {
  const std::size_t equals = spec.find('=');
  if (equals == std::string::npos || equals == 0 || equals + 1 == spec.size())
    throw Error("--csv, --unseen, --paths and --constraint-* want NAME=PATH, got '" + spec + "'");
  return {spec.substr(0, equals), spec.substr(equals + 1)};
}

void run_histogram(const HistogramRequest& request) {
  // Inputs
  // One kind of error a table, as the two kinds are binned apart
  const int kinds = !request.csv_specs.empty() + !request.unseen_specs.empty() + !request.path_specs.empty() +
                    !request.constraint_direct_specs.empty() + !request.constraint_kit_specs.empty();
  if (kinds != 1)
    throw Error("give one of --csv, --unseen, --paths, --constraint-direct or --constraint-kit columns, not several "
                "or none");
  HistogramColumns columns;
  std::set<std::string> names;
  for (const auto& spec : request.csv_specs) {
    const auto [name, path] = name_and_path(spec);
    if (!names.insert(name).second) throw Error("--csv name '" + name + "' is given twice");
    columns.emplace_back(name, bin_values(read_reference_errors_pct(path), default_error_edges_pct));
  }
  for (const auto& spec : request.unseen_specs) {
    const auto [name, path] = name_and_path(spec);
    if (!names.insert(name).second) throw Error("--unseen name '" + name + "' is given twice");
    columns.emplace_back(name, bin_values(read_unseen_errors_share(path), unseen_error_edges_share));
  }
  for (const auto& spec : request.path_specs) {
    const auto [name, path] = name_and_path(spec);
    if (!names.insert(name).second) throw Error("--paths name '" + name + "' is given twice");
    columns.emplace_back(name, bin_values(read_path_errors_pct(path), path_error_edges_pct));
  }
  for (const auto& spec : request.constraint_direct_specs) {
    const auto [name, path] = name_and_path(spec);
    if (!names.insert(name).second) throw Error("--constraint-direct name '" + name + "' is given twice");
    columns.emplace_back(name, bin_values(read_constraint_direct_errors_ps(path), constraint_direct_edges_ps));
  }
  for (const auto& spec : request.constraint_kit_specs) {
    const auto [name, path] = name_and_path(spec);
    if (!names.insert(name).second) throw Error("--constraint-kit name '" + name + "' is given twice");
    columns.emplace_back(name, bin_values(read_constraint_kit_errors_ps(path), constraint_kit_edges_ps));
  }

  // Text
  const std::string text = text_histograms(request.title, columns);
  const std::filesystem::path output = request.output_path;
  if (output.has_parent_path()) std::filesystem::create_directories(output.parent_path());
  std::ofstream out(output, std::ios::binary | std::ios::trunc);
  out << text;
  if (!out) throw Error("cannot write histogram table " + request.output_path);
  std::cout << text;

  // Plot
  if (!request.png_path.empty()) plot_histograms_png(request.title, columns, request.png_path);
}

}  // namespace

void add_histogram_subcommand(CLI::App& app) {
  auto request = std::make_shared<HistogramRequest>();
  CLI::App* histogram =
      app.add_subcommand("histogram", "Histograms of the errors against the kit (signoff's reference CSVs) or at unseen points (databases)");
  histogram->add_option("--title", request->title, "Title of the table and the plot")->required();
  histogram->add_option("--csv", request->csv_specs, "NAME=PATH of a reference CSV, one column each")
      ->allow_extra_args(false);
  histogram->add_option("--unseen", request->unseen_specs,
                        "NAME=DB_FOLDER of cell databases, their unseen errors one column each")
      ->allow_extra_args(false);
  histogram->add_option("--paths", request->path_specs, "NAME=PATH of a celltiming paths CSV, one column each")
      ->allow_extra_args(false);
  histogram->add_option("--constraint-direct", request->constraint_direct_specs,
                        "NAME=DB_FOLDER of flop databases, their constraint tables at the judging pairs (ps)");
  histogram->add_option("--constraint-kit", request->constraint_kit_specs,
                        "NAME=DB_FOLDER of flop databases, their constraint entries against the kit (ps)");
  histogram->add_option("-o,--output", request->output_path, "Text table")->required();
  histogram->add_option("--png", request->png_path, "gnuplot PNG of the same histograms");
  histogram->callback([request]() { run_histogram(*request); });
}

}  // namespace ct
