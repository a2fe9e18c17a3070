// ---------------------------------------------------------------------------
// main.cpp - celltiming command line
// ---------------------------------------------------------------------------
#include <iostream>

#include <CLI/CLI.hpp>

#include "core/types.h"
#include "flow/characterise.h"
#include "flow/measure_command.h"
#include "flow/settle_command.h"
#include "liberty/merge_command.h"
#include "liberty/pending_command.h"
#include "netlist/kit_command.h"
#include "netlist/netlist_command.h"
#include "paths/path_command.h"
#include "report/budget_command.h"
#include "report/histogram_command.h"
#include "report/kit_median_command.h"
#include "report/sessions_command.h"

int main(int argc, char** argv) {
  CLI::App app{"celltiming: cell characterisation of sky130_fd_sc_hd with ngspice"};
  ct::CharacteriseOptions options;
  ct::add_characterise_options(app, options);
  ct::add_netlist_subcommand(app);
  ct::add_kit_subcommand(app);
  ct::add_merge_subcommand(app);
  ct::add_measure_subcommand(app);
  ct::add_histogram_subcommand(app);
  ct::add_kit_median_subcommand(app);
  ct::add_pending_subcommand(app);
  ct::add_paths_subcommand(app);
  ct::add_sessions_subcommand(app);
  ct::add_budget_subcommand(app);
  ct::add_settle_subcommand(app);
  app.require_subcommand(0, 1);

  for (int index = 0; index < argc; ++index) options.command_line += (index ? " " : "") + std::string(argv[index]);

  try {
    app.parse(argc, argv);
    if (app.get_subcommands().empty()) {
      if (options.cell.empty() || options.corner.empty() || options.control_files.empty())
        throw ct::Error("give -c CELL, --corner NAME and the control files (see --help)");
      ct::characterise(options);
    }
  } catch (const CLI::ParseError& error) {
    return app.exit(error);
  } catch (const ct::Error& error) {
    std::cerr << "celltiming: error: " << error.what() << "\n";
    return 1;
  } catch (const std::exception& error) {
    std::cerr << "celltiming: error: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
