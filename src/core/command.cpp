// ---------------------------------------------------------------------------
// command.cpp - runs a shell command and keeps its output
// ---------------------------------------------------------------------------
#include "core/command.h"

#include <sys/wait.h>

#include <array>
#include <cctype>
#include <cstdio>

namespace ct {

CommandResult run_command(const std::string& shell_command) {
  CommandResult result;
  const std::string command = "(" + shell_command + ") 2>&1";
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) return result;
  std::array<char, 512> buffer{};
  while (std::fgets(buffer.data(), buffer.size(), pipe)) result.output += buffer.data();
  const int status = pclose(pipe);
  while (!result.output.empty() && std::isspace(static_cast<unsigned char>(result.output.back())))
    result.output.pop_back();
  if (status != -1 && WIFEXITED(status)) result.exit_code = WEXITSTATUS(status);
  return result;
}

std::string shell_quoted(const std::string& text) {
  std::string quoted = "'";
  for (char character : text) quoted += character == '\'' ? std::string("'\\''") : std::string(1, character);
  return quoted + "'";
}

}  // namespace ct
