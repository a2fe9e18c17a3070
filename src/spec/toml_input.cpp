// ---------------------------------------------------------------------------
// toml_input.cpp - merged TOML files and strict key reading
// ---------------------------------------------------------------------------
#include "spec/toml_input.h"

#include <algorithm>
#include <filesystem>
#include <tuple>

#include "core/types.h"

namespace ct {

namespace {

// "file:line" of a node, or "" when the node has no source
std::string source_of(const toml::node& node) {
  const auto& source = node.source();
  if (!source.path) return "";
  return *source.path + ":" + std::to_string(source.begin.line);
}

// Later keys over earlier ones
void merge_into(toml::table& base, toml::table& over) {
  for (auto&& [key, node] : over) {
    auto* over_table = node.as_table();
    auto* base_table = base.get_as<toml::table>(key);
    if (over_table && base_table) {
      merge_into(*base_table, *over_table);
      continue;
    }
    // a move keeps the node's file and line, a copy would drop them
    base.insert_or_assign(key, std::move(node));
  }
}

const char* type_name(const toml::node& node) {
  switch (node.type()) {
    case toml::node_type::table: return "a table";
    case toml::node_type::array: return "an array";
    case toml::node_type::string: return "a string";
    case toml::node_type::integer: return "an integer";
    case toml::node_type::floating_point: return "a float";
    case toml::node_type::boolean: return "a boolean";
    default: return "a date or time";
  }
}

}  // namespace

std::string join_paths(const std::vector<std::string>& paths) {
  std::string text;
  for (const auto& path : paths) text += (text.empty() ? "" : ", ") + path;
  return text;
}

toml::table read_merged_toml(const std::vector<std::string>& paths) {
  if (paths.empty()) throw Error("no TOML file given");
  toml::table merged;
  for (const auto& path : paths) {
    if (!std::filesystem::is_regular_file(path)) throw Error(path + ": no such file");
    toml::table table;
    try {
      table = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
      const auto& begin = error.source().begin;
      throw Error(path + ":" + std::to_string(begin.line) + ":" + std::to_string(begin.column) +
                  ": TOML parse error: " + std::string(error.description()));
    }
    merge_into(merged, table);
  }
  return merged;
}

SpecTable::SpecTable(const toml::table& table, std::string files, std::string path)
    : table_(&table), files_(std::move(files)), path_(std::move(path)) {}

bool SpecTable::has(const std::string& key) const { return table_->contains(key); }

std::vector<std::string> SpecTable::keys() const {
  std::vector<std::pair<toml::source_position, std::string>> placed;
  for (const auto& [key, node] : *table_) placed.push_back({node.source().begin, std::string(key.str())});
  std::sort(placed.begin(), placed.end(), [](const auto& left, const auto& right) {
    return std::tie(left.first.line, left.first.column) < std::tie(right.first.line, right.first.column);
  });
  std::vector<std::string> keys;
  for (const auto& entry : placed) keys.push_back(entry.second);
  return keys;
}

std::string SpecTable::key_path(const std::string& key) const {
  return path_.empty() ? key : path_ + "." + key;
}

void SpecTable::fail_key(const std::string& key, const std::string& what) const {
  const toml::node* node = table_->get(key);
  std::string where = node ? source_of(*node) : "";
  if (where.empty()) where = source_of(*table_);
  if (where.empty()) where = files_;
  throw Error(where + ": " + key_path(key) + ": " + what);
}

void SpecTable::fail(const std::string& what) const {
  std::string where = source_of(*table_);
  if (where.empty()) where = files_;
  throw Error(where + ": " + (path_.empty() ? "" : path_ + ": ") + what);
}

const toml::node& SpecTable::require(const std::string& key) {
  const toml::node* node = table_->get(key);
  if (!node) fail_key(key, "missing key");
  read_.insert(key);
  return *node;
}

std::string SpecTable::string(const std::string& key) {
  const toml::node& node = require(key);
  if (!node.is_string()) fail_key(key, std::string("expected a string, found ") + type_name(node));
  return *node.value<std::string>();
}

double SpecTable::number(const std::string& key) {
  const toml::node& node = require(key);
  if (!node.is_number()) fail_key(key, std::string("expected a number, found ") + type_name(node));
  return *node.value<double>();
}

bool SpecTable::boolean(const std::string& key) {
  const toml::node& node = require(key);
  if (!node.is_boolean()) fail_key(key, std::string("expected true or false, found ") + type_name(node));
  return *node.value<bool>();
}

std::vector<double> SpecTable::numbers(const std::string& key) {
  const toml::node& node = require(key);
  if (!node.is_array()) fail_key(key, std::string("expected an array of numbers, found ") + type_name(node));
  std::vector<double> values;
  for (const auto& item : *node.as_array()) {
    if (!item.is_number()) fail_key(key, std::string("expected an array of numbers, holding ") + type_name(item));
    values.push_back(*item.value<double>());
  }
  return values;
}

SpecTable SpecTable::table(const std::string& key) {
  const toml::node& node = require(key);
  if (!node.is_table()) fail_key(key, std::string("expected a table, found ") + type_name(node));
  return SpecTable(*node.as_table(), files_, key_path(key));
}

std::vector<SpecTable> SpecTable::tables(const std::string& key) {
  const toml::node& node = require(key);
  if (!node.is_array_of_tables())
    fail_key(key, std::string("expected an array of tables [[") + key + "]], found " + type_name(node));
  std::vector<SpecTable> elements;
  const auto& array = *node.as_array();
  for (std::size_t i = 0; i < array.size(); ++i)
    elements.emplace_back(*array[i].as_table(), files_, key_path(key) + " #" + std::to_string(i + 1));
  return elements;
}

void SpecTable::finish() const {
  for (auto&& [key, node] : *table_) {
    std::string name(key.str());
    if (!read_.count(name)) fail_key(name, "unknown key");
  }
}

}  // namespace ct
