// ---------------------------------------------------------------------------
// sessions_command.cpp - the celltiming sessions subcommand
// ---------------------------------------------------------------------------
#include "report/sessions_command.h"

#include <iostream>
#include <memory>
#include <string>

#include "report/session_totals.h"

namespace ct {

void add_sessions_subcommand(CLI::App& app) {
  auto run_root = std::make_shared<std::string>("build/run");
  CLI::App* sessions =
      app.add_subcommand("sessions", "ngspice sessions, transients and session-minutes of the run folders");
  sessions->add_option("--run", *run_root, "Run folder, searched for session folders (deck.sp)")
      ->capture_default_str();
  sessions->callback([run_root]() { std::cout << text_session_totals(*run_root, read_session_totals(*run_root)); });
}

}  // namespace ct
