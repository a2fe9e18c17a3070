// ---------------------------------------------------------------------------
// cache.cpp - reuses the CT output of an unchanged session
// ---------------------------------------------------------------------------
#include "spice/cache.h"

#include <algorithm>
#include <array>
#include <cctype>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <thread>

#include <xxhash.h>

#include "core/text_file.h"
#include "core/types.h"

namespace fs = std::filesystem;

namespace ct {

namespace {

std::string digest(const std::string& text) {
  XXH128_canonical_t canonical;
  XXH128_canonicalFromHash(&canonical, XXH3_128bits(text.data(), text.size()));
  static const char* hex = "0123456789abcdef";
  std::string out;
  for (unsigned char byte : canonical.digest) {
    out += hex[byte >> 4];
    out += hex[byte & 15];
  }
  return out;
}

// Words of a line; a quoted word keeps its spaces
std::vector<std::string> words(const std::string& line) {
  std::vector<std::string> out;
  std::size_t at = 0;
  while (at < line.size()) {
    while (at < line.size() && std::isspace(static_cast<unsigned char>(line[at]))) ++at;
    if (at >= line.size()) break;
    if (line[at] == '"' || line[at] == '\'') {
      const char quote = line[at];
      std::size_t close = line.find(quote, at + 1);
      if (close == std::string::npos) close = line.size();
      out.push_back(line.substr(at + 1, close - at - 1));
      at = close + 1;
    } else {
      std::size_t end = at;
      while (end < line.size() && !std::isspace(static_cast<unsigned char>(line[end]))) ++end;
      out.push_back(line.substr(at, end - at));
      at = end;
    }
  }
  return out;
}

std::string read_file(const std::string& path, const std::string& where) {
  std::ifstream in(path, std::ios::binary);
  if (!in || fs::is_directory(path)) throw Error("missing file " + path + " (named in " + where + ")");
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string resolve(const std::string& name, const std::string& folder) {
  fs::path path(name);
  if (path.is_relative()) path = fs::path(folder) / path;
  return fs::weakly_canonical(path).string();
}

// Checkout root without a trailing '/'
std::string root_folder(const std::string& root) {
  if (root.empty() || !fs::path(root).is_absolute())
    throw Error("cache: the checkout root \"" + root + "\" is not an absolute path");
  std::string folder = fs::path(root).lexically_normal().string();
  while (folder.size() > 1 && folder.back() == '/') folder.pop_back();
  return folder;
}

}  // namespace

Cache::Cache(std::string folder, std::string simulator_command, bool fresh, std::string root)
    : folder_(std::move(folder)),
      simulator_command_(std::move(simulator_command)),
      fresh_(fresh),
      root_(root_folder(root)) {
  if (folder_.empty()) throw Error("cache: no folder given");
  if (simulator_command_.empty()) throw Error("cache: no simulator command given");
}

const std::string& Cache::simulator_version() {
  std::lock_guard<std::mutex> lock(version_mutex_);
  if (version_.empty()) version_ = simulator_version_line(simulator_command_);
  return version_;
}

std::string Cache::key(const std::string& deck_text, const std::string& deck_folder,
                       const std::string& spiceinit_text) {
  const std::string version = simulator_version();

  // Includes are followed from the deck as written, and hashed by content
  const std::string deck_digest = digest(text_without_root(deck_text, root_));
  std::string reach;
  {
    std::lock_guard<std::mutex> lock(memo_mutex_);
    std::vector<std::string> stack;
    reach = digest(deck_digest + "\n" + reached_digests(deck_text, deck_folder, "", "the deck", stack));
  }
  return digest("deck\n" + deck_digest + "\nreach\n" + reach + "\nspiceinit\n" + digest(spiceinit_text) +
                "\nsimulator\n" + version + "\n");
}

// Digest of a file's text and of everything it reaches from section
std::string Cache::reach_digest(const std::string& path, const std::string& section,
                                std::vector<std::string>& stack) {
  const std::string memo_key = path + "\n" + lower_case(section);
  auto found = reach_memo_.find(memo_key);
  if (found != reach_memo_.end()) return found->second;
  if (std::find(stack.begin(), stack.end(), memo_key) != stack.end())
    throw Error("cache: " + path + " includes itself");
  const std::string where = stack.empty() ? std::string("the deck") : stack.back().substr(0, stack.back().find('\n'));
  const std::string text = read_file(path, where);
  stack.push_back(memo_key);
  const std::string result =
      digest(digest(text) + "\n" + reached_digests(text, fs::path(path).parent_path().string(), section, path, stack));
  stack.pop_back();
  reach_memo_.emplace(memo_key, result);
  return result;
}

// In order, the digest of each file the text reaches, one a line. An empty
// section follows lines outside every .lib block; a named one follows only
// the lines inside that block.
std::string Cache::reached_digests(const std::string& text, const std::string& folder, const std::string& section,
                                   const std::string& where, std::vector<std::string>& stack) {
  std::string combined;
  std::istringstream lines(text);
  std::string line, inside;  // inside: the .lib block the line is in
  bool section_found = section.empty();
  while (std::getline(lines, line)) {
    const std::vector<std::string> word = words(line);
    if (word.empty() || word[0][0] != '.') continue;
    const std::string directive = lower_case(word[0]);
    if (directive == ".lib" && word.size() == 2) {
      inside = lower_case(word[1]);
      if (inside == lower_case(section)) section_found = true;
      continue;
    }
    if (directive == ".endl") {
      inside.clear();
      continue;
    }
    if (inside != lower_case(section)) continue;
    if (directive == ".lib" && word.size() >= 3) {
      combined += reach_digest(resolve(word[1], folder), word[2], stack) + "\n";
    } else if (directive == ".include" || directive == ".inc" || directive == ".incl") {
      if (word.size() < 2) throw Error("cache: " + directive + " without a file in " + where);
      combined += reach_digest(resolve(word[1], folder), "", stack) + "\n";
    }
  }
  if (!section_found) throw Error("cache: section " + section + " not found in " + where);
  return combined;
}

std::optional<std::string> Cache::lookup(const std::string& key) const {
  if (fresh_) return std::nullopt;
  std::ifstream in(fs::path(folder_) / (key + ".out"), std::ios::binary);
  if (!in) return std::nullopt;
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// Written to a temporary name and renamed, so a reader never sees half a file
void Cache::store(const std::string& key, const std::string& ct_text) const {
  fs::create_directories(folder_);
  const fs::path final_path = fs::path(folder_) / (key + ".out");
  const fs::path temporary =
      fs::path(folder_) / (key + ".out." + std::to_string(std::hash<std::thread::id>()(std::this_thread::get_id())));
  {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    out << ct_text;
    if (!out) throw Error("cache: cannot write " + temporary.string());
  }
  fs::rename(temporary, final_path);
}

Cache checkout_cache(const std::string& build_root, const std::string& simulator_command, bool fresh) {
  return Cache(build_root + "/cache", simulator_command, fresh, fs::current_path().string());
}

std::string text_without_root(const std::string& text, const std::string& root) {
  const std::string folder = root_folder(root);

  // A word ends at white space or a quote, as in words() above
  auto ends_word = [](char letter) {
    return std::isspace(static_cast<unsigned char>(letter)) || letter == '"' || letter == '\'';
  };
  std::string out;
  std::size_t copied = 0;
  std::size_t found = text.find(folder);
  while (found != std::string::npos) {
    const std::size_t end = found + folder.size();
    const bool starts_word = found == 0 || ends_word(text[found - 1]);
    const bool ends_folder = end == text.size() || text[end] == '/' || ends_word(text[end]);
    if (starts_word && ends_folder) {
      out.append(text, copied, found - copied);
      out += "<checkout>";
      copied = end;
      found = text.find(folder, end);
    } else {
      found = text.find(folder, found + 1);
    }
  }
  out.append(text, copied, std::string::npos);
  return out;
}

std::string simulator_version_line(const std::string& command) {
  const std::string shell_command = command + " --version 2>&1";
  FILE* pipe = popen(shell_command.c_str(), "r");
  if (!pipe) throw Error("cannot run " + shell_command);
  std::string output;
  std::array<char, 512> buffer;
  while (std::fgets(buffer.data(), buffer.size(), pipe)) output += buffer.data();
  const int status = pclose(pipe);
  std::istringstream lines(output);
  std::string line;
  while (std::getline(lines, line))
    if (status == 0 && line.find("ngspice-") != std::string::npos) return line;
  throw Error("\"" + shell_command + "\" printed no ngspice version line (exit status " + std::to_string(status) +
              ")");
}

}  // namespace ct
