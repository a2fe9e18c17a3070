// ---------------------------------------------------------------------------
// corners.cpp - reader of corners.toml
// ---------------------------------------------------------------------------
#include "spec/corners.h"

#include <cctype>
#include <cmath>
#include <filesystem>
#include <set>

#include <fmt/format.h>

#include "spec/toml_input.h"

namespace ct {

namespace {

// Shipped Liberty of a corner name
std::string shipped_liberty(SpecTable& table, const std::string& key, const std::string& corner_name,
                            const KitSettings& kit) {
  std::string path = kit.liberty_path(corner_name);
  if (!std::filesystem::is_regular_file(path))
    table.fail_key(key, "no shipped Liberty for \"" + corner_name + "\": " + path + " does not exist");
  return path;
}

CornerSpec read_corner(SpecTable& table, const KitSettings& kit) {
  CornerSpec spec;
  Corner& corner = spec.corner;
  corner.name = table.string("name");
  corner.process = table.string("process");
  corner.vdd_v = table.number("vdd");
  corner.temperature_c = table.number("temperature");
  std::string kit_lib = table.string("kit_lib");
  std::string grid_from = table.string("grid_from");
  table.finish();

  // Values
  if (corner.name.empty()) table.fail_key("name", "empty name");
  for (char c : corner.name)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
      table.fail_key("name", "\"" + corner.name + "\" has a character other than letters, digits and _");
  if (corner.process != "tt" && corner.process != "ss" && corner.process != "ff")
    table.fail_key("process", "\"" + corner.process + "\" is not tt, ss or ff");
  if (!(corner.vdd_v > 0)) table.fail_key("vdd", fmt::format("must be above 0 V, got {}", corner.vdd_v));
  if (!std::isfinite(corner.temperature_c)) table.fail_key("temperature", "not a finite number");
  spec.extrapolates = corner.temperature_c < model_temperature_min_c ||
                      corner.temperature_c > model_temperature_max_c;

  // Shipped Liberty files
  corner.kit_lib = kit_lib == "none" ? "" : shipped_liberty(table, "kit_lib", kit_lib, kit);
  corner.grid_lib = shipped_liberty(table, "grid_from", grid_from, kit);
  return spec;
}

}  // namespace

std::vector<CornerSpec> read_corners(const std::vector<std::string>& paths, const KitSettings& kit) {
  toml::table merged = read_merged_toml(paths);
  SpecTable top(merged, join_paths(paths), "");
  std::vector<SpecTable> tables = top.tables("corner");
  top.finish();

  std::vector<CornerSpec> corners;
  std::set<std::string> names;
  for (auto& table : tables) {
    corners.push_back(read_corner(table, kit));
    if (!names.insert(corners.back().corner.name).second)
      table.fail_key("name", "corner name \"" + corners.back().corner.name + "\" given twice");
  }
  return corners;
}

}  // namespace ct
