// ---------------------------------------------------------------------------
// toml_input.h - merged TOML files and strict key reading
// ---------------------------------------------------------------------------
#pragma once

#include <set>
#include <string>
#include <vector>

#include <toml++/toml.hpp>

namespace ct {

// Parse `paths` in order into one table. Tables merge key by key; any other
// value of a later file, an array of tables included, replaces the earlier
// one whole. Throws ct::Error on a missing, garbled or truncated file.
toml::table read_merged_toml(const std::vector<std::string>& paths);

// One TOML table read key by key. Every message names the file and line of
// the value (or of the table when a key is missing) and the key's path.
// finish() fails on any key that was never read, so a misspelt key in a
// spec file cannot pass unnoticed.
class SpecTable {
 public:
  // `files` names the merged inputs for a message without a source line;
  // `path` is the table's key path ("" at the top, "load_delay", "pin #2").
  SpecTable(const toml::table& table, std::string files, std::string path);

  bool has(const std::string& key) const;
  // Keys of the table in file order, for tables whose keys are names (a
  // path's case levels); each is still read by its own call
  std::vector<std::string> keys() const;
  std::string string(const std::string& key);
  double number(const std::string& key);  // a TOML float or integer
  bool boolean(const std::string& key);
  std::vector<double> numbers(const std::string& key);  // an array of floats or integers
  SpecTable table(const std::string& key);
  // An array of tables ([[pin]]); element n is named "key #n", from 1
  std::vector<SpecTable> tables(const std::string& key);

  void finish() const;

  [[noreturn]] void fail_key(const std::string& key, const std::string& what) const;
  [[noreturn]] void fail(const std::string& what) const;

  const std::string& path() const { return path_; }

 private:
  const toml::node& require(const std::string& key);
  std::string key_path(const std::string& key) const;

  const toml::table* table_;
  std::string files_;
  std::string path_;
  std::set<std::string> read_;
};

// "a.toml, b.toml" for messages
std::string join_paths(const std::vector<std::string>& paths);

}  // namespace ct
