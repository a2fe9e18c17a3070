// ---------------------------------------------------------------------------
// kit_median_command.cpp - the celltiming kit-median subcommand
// ---------------------------------------------------------------------------
#include "report/kit_median_command.h"

#include <iostream>
#include <memory>

#include "core/types.h"
#include "report/kit_median.h"

namespace ct {

void add_kit_median_subcommand(CLI::App& app) {
  auto request = std::make_shared<KitMedianRequest>();
  request->corners_files = {"corners.toml"};
  CLI::App* command = app.add_subcommand(
      "kit-median", "Each cell's median error against the kit, from the reference CSV of a signoff run");
  command->add_option("--config", request->configuration_path, "signoff configuration, e.g. signoff/ci_rc.toml")
      ->required();
  command->add_option("--corners", request->corners_files, "Corner set")->capture_default_str();
  command->add_option("--signoff-out", request->signoff_out, "signoff's output folder (default build/signoff)");
  command->add_option("input", request->control_files, "Control files (spec/defaults.toml)")->required();
  command->callback([request]() {
    const KitMedianReport report = check_kit_medians(*request);
    std::cout << report.text();
    if (!report.passes())
      throw Error("kit median: a cell of " + report.configuration + " is past the bound of its netlists");
  });
}

}  // namespace ct
