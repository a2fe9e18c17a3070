// ---------------------------------------------------------------------------
// netlist_command.cpp - the celltiming netlist subcommand
// ---------------------------------------------------------------------------
#include "netlist/netlist_command.h"

#include <iostream>
#include <memory>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "core/types.h"
#include "netlist/prepare.h"
#include "spec/defaults.h"

namespace ct {

namespace {

struct NetlistRequest {
  std::string cell;
  std::string kind = "rc";
  std::vector<std::string> control_files;
  NetlistPaths paths;
};

}  // namespace

void add_netlist_subcommand(CLI::App& app) {
  auto request = std::make_shared<NetlistRequest>();
  CLI::App* netlist =
      app.add_subcommand("netlist", "Cut the kit's netlist of a cell and check its extraction");
  netlist->add_option("-c,--cell", request->cell, "Full cell name")->required();
  netlist->add_option("--kind", request->kind, "Extraction style: rc, c or rc_all")
      ->capture_default_str();
  netlist->add_option("--kit-spice", request->paths.kit_spice, "Kit SPICE library");
  netlist->add_option("--lef", request->paths.lef, "Kit LEF");
  netlist->add_option("--mag", request->paths.mag, "Magic layout of the cell");
  netlist->add_option("--netlists", request->paths.netlists_dir, "Netlist folder")
      ->capture_default_str();
  netlist->add_option("input", request->control_files,
                      "Control files with the [kit] table, read in order (later keys override)");
  netlist->callback([request]() {
    // Kit files, each option overriding the control files
    NetlistPaths paths = request->paths;
    if (!request->control_files.empty()) {
      const Defaults defaults = read_defaults(request->control_files);
      const NetlistPaths kit = kit_netlist_paths(defaults.kit, request->cell);
      if (paths.kit_spice.empty()) paths.kit_spice = kit.kit_spice;
      if (paths.lef.empty()) paths.lef = kit.lef;
      if (paths.mag.empty()) paths.mag = kit.mag;
    } else if (paths.kit_spice.empty() || paths.lef.empty() || paths.mag.empty()) {
      throw Error(
          "give the control files (spec/defaults.toml) or all of --kit-spice, --lef and --mag");
    }

    const NetlistCheck check = prepare_netlist(request->cell, request->kind, paths);
    std::cout << fmt::format(
        "netlist {}: {} transistors (kit {}), {} R, {} C in {}, area {} um2 ({} x {} um)\n"
        "wrote {} and {}\n",
        check.cell, check.extracted.transistors, check.plain.transistors,
        check.extracted.resistors, check.extracted.capacitors, check.kind,
        netlist_json(check)["area_um2"].get<double>(), check.lef_size.width_um,
        check.lef_size.height_um, check.plain_path, check.json_path);
  });
}

}  // namespace ct
