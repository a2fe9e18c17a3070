// ---------------------------------------------------------------------------
// kit_command.cpp - the celltiming kit subcommand
// ---------------------------------------------------------------------------
#include "netlist/kit_command.h"

#include <filesystem>
#include <iostream>
#include <memory>
#include <vector>

#include "core/types.h"
#include "netlist/prepare.h"

namespace ct {

namespace {

struct KitRequest {
  std::string name;
  std::string cell;
  std::vector<std::string> control_files;
};

}  // namespace

std::string kit_file(const KitSettings& kit, const std::string& name, const std::string& cell) {
  namespace fs = std::filesystem;
  if (name == "pdk_root") return kit.pdk_root;
  if (name == "model_lib") return kit.model_lib_path();
  if (name == "magicrc") {
    const std::string path = kit.magicrc_path();
    if (!fs::is_regular_file(path)) throw Error("no Magic startup file " + path);
    return path;
  }
  if (name == "mag") {
    if (cell.empty()) throw Error("the kit's mag needs a cell (-c CELL)");
    const std::string path = kit_netlist_paths(kit, cell).mag;
    if (!fs::is_regular_file(path)) throw Error("no layout " + path);
    return path;
  }
  throw Error("unknown kit file '" + name + "' (pdk_root, magicrc, mag or model_lib)");
}

void add_kit_subcommand(CLI::App& app) {
  auto request = std::make_shared<KitRequest>();
  CLI::App* kit = app.add_subcommand("kit", "Print the path of one kit file of the [kit] table");
  kit->add_option("name", request->name, "pdk_root, magicrc, mag or model_lib")->required();
  kit->add_option("-c,--cell", request->cell, "Cell whose layout mag names");
  kit->add_option("input", request->control_files, "Control files with the [kit] table, read in order")
      ->required();
  kit->callback([request]() {
    const Defaults defaults = read_defaults(request->control_files);
    std::cout << kit_file(defaults.kit, request->name, request->cell) << "\n";
  });
}

}  // namespace ct
