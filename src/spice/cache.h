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
// The deck text is hashed with the checkout root replaced by a token, so
// two checkouts at different paths share entries.
class Cache {
 public:
  // fresh: every lookup misses (outputs are still stored). root: absolute
  // path of the checkout; throws ct::Error when it is empty or relative.
  Cache(std::string folder, std::string simulator_command, bool fresh, std::string root);

  // 32 hex digits. deck_folder resolves the deck's relative paths.
  // Throws ct::Error on a missing file, a missing section or a cycle.
  std::string key(const std::string& deck_text, const std::string& deck_folder, const std::string& spiceinit_text);

  std::optional<std::string> lookup(const std::string& key) const;
  void store(const std::string& key, const std::string& ct_text) const;

  const std::string& folder() const { return folder_; }
  const std::string& simulator_version();  // runs "<command> --version" once

 private:
  std::string reach_digest(const std::string& path, const std::string& section, std::vector<std::string>& stack);
  std::string reached_digests(const std::string& text, const std::string& folder, const std::string& section,
                              const std::string& where, std::vector<std::string>& stack);

  std::string folder_;
  std::string simulator_command_;
  bool fresh_;
  std::string root_;
  std::mutex memo_mutex_;
  std::map<std::string, std::string> reach_memo_;  // "path\nsection" -> digest
  std::mutex version_mutex_;
  std::string version_;
};

// BUILD/cache, rooted at the current folder, which make keeps at the
// checkout root; the decks' absolute paths are made from the same folder
Cache checkout_cache(const std::string& build_root, const std::string& simulator_command, bool fresh);

// Text with every path that starts at the folder root (absolute) made to
// start at "<checkout>" instead. The root counts only as a whole word or
// the head of one followed by '/', never inside a longer name. An empty or
// relative root throws ct::Error.
std::string text_without_root(const std::string& text, const std::string& root);

// First line of "<command> --version" that names the simulator; throws
// ct::Error when the command cannot run or prints no such line.
std::string simulator_version_line(const std::string& command);

}  // namespace ct
