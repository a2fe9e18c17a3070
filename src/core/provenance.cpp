// ---------------------------------------------------------------------------
// provenance.cpp - command, commit and date of a run
// ---------------------------------------------------------------------------
#include "core/provenance.h"

#include <array>
#include <cstdio>
#include <ctime>

namespace ct {

namespace {

std::string command_output(const char* command) {
  std::string text;
  FILE* pipe = popen(command, "r");
  if (!pipe) return text;
  std::array<char, 256> buffer{};
  while (fgets(buffer.data(), buffer.size(), pipe)) text += buffer.data();
  if (pclose(pipe) != 0) return "";
  while (!text.empty() && (text.back() == '\n' || text.back() == '\r')) text.pop_back();
  return text;
}

}  // namespace

std::string run_provenance(const std::string& command_line) {
  std::string commit = command_output("git rev-parse --short=12 HEAD 2>/dev/null");
  if (commit.empty()) {
    commit = "none (not run in a git checkout)";
  } else if (!command_output("git status --porcelain --untracked-files=no 2>/dev/null").empty()) {
    commit += "+changes";
  }
  std::time_t now = std::time(nullptr);
  std::array<char, 32> date{};
  std::strftime(date.data(), date.size(), "%Y-%m-%d %H:%M:%S UTC", std::gmtime(&now));
  return "command: " + command_line + "\ncommit: " + commit + "\ndate: " + date.data();
}

}  // namespace ct
