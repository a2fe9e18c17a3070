// ---------------------------------------------------------------------------
// settle_command.cpp - the celltiming settle subcommand
// ---------------------------------------------------------------------------
#include "flow/settle_command.h"

#include <iostream>
#include <memory>
#include <string>

#include "flow/settle.h"

namespace ct {

namespace {

struct SettleOptions {
  std::string database;
  std::string control_file;
};

}  // namespace

void add_settle_subcommand(CLI::App& app) {
  auto options = std::make_shared<SettleOptions>();
  CLI::App* settle = app.add_subcommand(
      "settle", "Write a database's final delay grids into the cell's control file as its settled grids");
  settle->add_option("--db", options->database, "Cell database (build/db/KIND/CORNER/CELL.json)")->required();
  settle->add_option("control", options->control_file, "The cell's control file (spec/cells/CELL.toml)")->required();
  settle->callback([options]() {
    settle_control_file(options->database, options->control_file);
    std::cout << "celltiming settle: " << options->control_file << " from " << options->database << "\n";
  });
}

}  // namespace ct
