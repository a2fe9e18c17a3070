// ---------------------------------------------------------------------------
// cache.h - reuses the CT output of an unchanged session
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <mutex>
#include <optional>
#include <string>
#include <vector>

namespace ct {

// Key: XXH3-128 of the deck text, every file the deck reaches through
// .lib FILE SECTION and .include FILE (followed recursively; a .lib follows
// only that section of FILE), the .spiceinit text and the simulator's
// version line. The value, FOLDER/KEY.out, is the session's CT lines.
class Cache {
 public:
  // fresh: every lookup misses (outputs are still stored)
  Cache(std::string folder, std::string simulator_command, bool fresh);

  // 32 hex digits. deck_folder resolves the deck's relative paths.
  // Throws ct::Error on a missing file, a missing section or a cycle.
  std::string key(const std::string& deck_text, const std::string& deck_folder, const std::string& spiceinit_text);

  std::optional<std::string> lookup(const std::string& key) const;
  void store(const std::string& key, const std::string& ct_text) const;

  const std::string& folder() const { return folder_; }
  const std::string& simulator_version();  // runs "<command> --version" once

 private:
  std::string reach_digest(const std::string& path, const std::string& section, std::vector<std::string>& stack);
  std::string text_reach_digest(const std::string& text, const std::string& folder, const std::string& section,
                                const std::string& where, std::vector<std::string>& stack);

  std::string folder_;
  std::string simulator_command_;
  bool fresh_;
  std::mutex memo_mutex_;
  std::map<std::string, std::string> reach_memo_;  // "path\nsection" -> digest
  std::mutex version_mutex_;
  std::string version_;
};

// First line of "<command> --version" that names the simulator; throws
// ct::Error when the command cannot run or prints no such line.
std::string simulator_version_line(const std::string& command);

}  // namespace ct
