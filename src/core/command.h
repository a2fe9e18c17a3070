// ---------------------------------------------------------------------------
// command.h - runs a shell command and keeps its output
// ---------------------------------------------------------------------------
#pragma once

#include <string>

namespace ct {

struct CommandResult {
  std::string output;  // stdout and stderr together, trailing blanks dropped
  int exit_code = -1;  // -1 when the command died on a signal or never ran
  bool ran() const { return exit_code == 0; }
};

// "sh -c" of the command with stderr joined to stdout; never throws
CommandResult run_command(const std::string& shell_command);

// The text as one single-quoted shell word
std::string shell_quoted(const std::string& text);

}  // namespace ct
