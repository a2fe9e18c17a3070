// ---------------------------------------------------------------------------
// session.cpp - one ngspice run in its own folder
// ---------------------------------------------------------------------------
#include "spice/session.h"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <chrono>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <fmt/format.h>

#include "core/text_file.h"
#include "core/types.h"

extern char** environ;

namespace fs = std::filesystem;

namespace ct {

const char* const session_spiceinit =
    "set ngbehavior=hsa\n"
    "set ng_nomodcheck\n"
    "set num_threads=1\n";

namespace {

void write_file(const fs::path& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  if (!out) throw Error("cannot write " + path.string());
}

// The command as an executable path, searched in PATH when it has no slash
std::string find_executable(const std::string& command) {
  if (command.find('/') != std::string::npos) return command;
  const char* path = std::getenv("PATH");
  std::istringstream folders(path ? path : "");
  std::string folder;
  while (std::getline(folders, folder, ':')) {
    const fs::path candidate = fs::path(folder.empty() ? "." : folder) / command;
    if (access(candidate.c_str(), X_OK) == 0) return candidate.string();
  }
  throw Error("simulator " + command + " not found in PATH");
}

// Run "<executable> -b deck.sp" in folder with OMP_NUM_THREADS=1, output to
// the log; returns the exit status. Everything the child needs is built
// before fork, since other threads may hold locks the child would inherit.
int run_simulator(const std::string& executable, const fs::path& folder, const fs::path& log_path) {
  std::vector<std::string> environment_text;
  for (char** entry = environ; *entry; ++entry)
    if (std::strncmp(*entry, "OMP_NUM_THREADS=", 16) != 0) environment_text.emplace_back(*entry);
  environment_text.emplace_back("OMP_NUM_THREADS=1");
  std::vector<char*> environment;
  for (std::string& entry : environment_text) environment.push_back(entry.data());
  environment.push_back(nullptr);
  std::string argument_0 = executable, argument_1 = "-b", argument_2 = "deck.sp";
  char* arguments[] = {argument_0.data(), argument_1.data(), argument_2.data(), nullptr};
  const std::string folder_text = folder.string();

  const int log = open(log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
  if (log < 0) throw Error("cannot write " + log_path.string());
  const int null_input = open("/dev/null", O_RDONLY | O_CLOEXEC);
  const pid_t child = fork();
  if (child == 0) {
    if (chdir(folder_text.c_str()) != 0) _exit(126);
    dup2(null_input, 0);
    dup2(log, 1);
    dup2(log, 2);
    execve(executable.c_str(), arguments, environment.data());
    _exit(127);
  }
  close(log);
  if (null_input >= 0) close(null_input);
  if (child < 0) throw Error("cannot start " + executable);
  int status = 0;
  while (waitpid(child, &status, 0) < 0)
    if (errno != EINTR) throw Error("lost the simulator process of " + folder_text);
  if (WIFEXITED(status)) return WEXITSTATUS(status);
  return 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
}

}  // namespace

std::string output_error_line(const std::string& output) {
  static const char* const markers[] = {"error",     "failed",    "out of interval", "no such",
                                        "not available", "timestep too small", "singular"};
  std::istringstream lines(output);
  std::string line;
  while (std::getline(lines, line)) {
    // ngspice echoes the deck's title line, which may say anything
    if (line.compare(0, 8, "Circuit:") == 0) continue;
    std::string folded = line;
    std::transform(folded.begin(), folded.end(), folded.begin(), [](unsigned char c) { return std::tolower(c); });
    for (const char* marker : markers)
      if (folded.find(marker) != std::string::npos) return line;
  }
  return "";
}

SessionResult run_session(const Session& session, const std::string& simulator_command) {
  SessionResult result;
  const fs::path folder(session.run_folder);
  result.log_path = (folder / "ngspice.log").string();
  const auto start = std::chrono::steady_clock::now();
  try {
    fs::create_directories(folder);
    write_file(folder / "deck.sp", session.deck_text);
    write_file(folder / ".spiceinit", session_spiceinit);
    const int status = run_simulator(find_executable(simulator_command), folder, result.log_path);
    const std::string output = read_text_file(result.log_path, "simulator log");
    if (status != 0) throw Error("simulator exit status " + std::to_string(status));
    const std::string error_line = output_error_line(output);
    if (!error_line.empty()) throw Error("simulator reported \"" + error_line + "\"");
    result.records = parse_ct_lines(output, session.expected_keys, session.expected_lines);
    result.ct_text = ct_lines(output);
    result.ok = true;
  } catch (const std::exception& error) {
    result.failure = "session " + session.name + ": " + error.what() + " (log " + result.log_path + ")";
  }
  result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

  // Wall seconds for `celltiming sessions`; nothing where the simulator never ran
  if (fs::exists(result.log_path)) {
    const fs::path seconds_path = folder / "session_seconds";
    std::ofstream out(seconds_path, std::ios::binary | std::ios::trunc);
    out << fmt::format("{:.3f}\n", result.seconds);
    if (!out && result.ok) {
      result.ok = false;
      result.failure = "session " + session.name + ": cannot write " + seconds_path.string();
    }
  }
  return result;
}

}  // namespace ct
