// ---------------------------------------------------------------------------
// signoff_config.cpp - libraries named by signoff configurations
// ---------------------------------------------------------------------------
#include "liberty/signoff_config.h"

#include <fnmatch.h>

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <map>

#include <toml++/toml.hpp>

#include "core/types.h"

namespace fs = std::filesystem;

namespace ct {

namespace {

using Variables = std::map<std::string, std::string>;

// $NAME from [vars], then $PDK_ROOT and $FLOW_HOME from the environment
std::string expand(const std::string& text, const Variables& variables, const std::string& where) {
  std::string expanded;
  for (std::size_t at = 0; at < text.size();) {
    if (text[at] != '$') {
      expanded += text[at++];
      continue;
    }
    std::size_t end = at + 1;
    while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_')) ++end;
    const std::string name = text.substr(at + 1, end - at - 1);
    if (name.empty()) throw Error(where + ": a '$' without a name in \"" + text + "\"");
    auto variable = variables.find(name);
    const char* environment = name == "PDK_ROOT" || name == "FLOW_HOME" ? std::getenv(name.c_str()) : nullptr;
    if (variable != variables.end())
      expanded += variable->second;
    else if (environment)
      expanded += environment;
    else
      throw Error(where + ": $" + name + " in \"" + text + "\" is neither in [vars] nor a PDK_ROOT or FLOW_HOME that is set");
    at = end;
  }
  return expanded;
}

toml::table parse_file(const std::string& path) {
  if (!fs::is_regular_file(path)) throw Error("signoff configuration " + path + " does not exist");
  try {
    return toml::parse_file(path);
  } catch (const toml::parse_error& error) {
    throw Error("signoff configuration " + path + ":" + std::to_string(error.source().begin.line) + ": " +
                std::string(error.description()));
  }
}

std::vector<std::string> string_list(const toml::node& node, const std::string& where) {
  std::vector<std::string> strings;
  if (auto single = node.value<std::string>()) return {*single};
  const toml::array* array = node.as_array();
  if (!array) throw Error(where + " is neither a string nor a list of strings");
  for (const toml::node& element : *array) {
    auto text = element.value<std::string>();
    if (!text) throw Error(where + " holds an entry that is not a string");
    strings.push_back(*text);
  }
  return strings;
}

// K of the project's pattern build/netlists/{cell}.K.spice, else ""
std::string netlist_kind_of(const std::string& pattern) {
  const std::string prefix = "build/netlists/{cell}.", suffix = ".spice";
  if (pattern.size() <= prefix.size() + suffix.size() || pattern.compare(0, prefix.size(), prefix) != 0 ||
      pattern.compare(pattern.size() - suffix.size(), suffix.size(), suffix) != 0)
    return "";
  return pattern.substr(prefix.size(), pattern.size() - prefix.size() - suffix.size());
}

void read_into(const std::string& path, const std::string& project_root, SignoffConfiguration& configuration,
               std::vector<std::string>& chain) {
  const std::string absolute = absolute_path_under(path, project_root);
  if (std::find(chain.begin(), chain.end(), absolute) != chain.end())
    throw Error("signoff configuration " + path + " includes itself");
  chain.push_back(absolute);
  const toml::table table = parse_file(absolute);

  // Variables of this file
  Variables variables;
  if (const toml::node* vars = table.get("vars")) {
    const toml::table* entries = vars->as_table();
    if (!entries) throw Error(path + ": [vars] is not a table");
    for (const auto& [key, value] : *entries) {
      auto text = value.value<std::string>();
      if (!text) throw Error(path + ": vars." + std::string(key.str()) + " is not a string");
      variables[std::string(key.str())] = *text;
    }
  }

  // Name, on the top file only
  if (chain.size() == 1) {
    configuration.name = fs::path(path).stem().string();
    if (const toml::node* name = table.get("name")) {
      auto text = name->value<std::string>();
      if (!text) throw Error(path + ": name is not a string");
      configuration.name = expand(*text, variables, path + ": name");
    }
  }

  // Corners and their libraries
  if (const toml::node* corners = table.get("corner")) {
    const toml::array* array = corners->as_array();
    if (!array) throw Error(path + ": corner is not an array of tables ([[corner]])");
    for (std::size_t index = 0; index < array->size(); ++index) {
      const std::string where = path + ": corner #" + std::to_string(index + 1);
      const toml::table* entry = array->get(index)->as_table();
      if (!entry) throw Error(where + " is not a table");
      SignoffCorner corner;
      auto name = entry->get("name") ? entry->get("name")->value<std::string>() : std::nullopt;
      if (!name || name->empty()) throw Error(where + " has no name");
      corner.name = *name;
      if (const toml::node* lib = entry->get("lib"))
        for (const std::string& pattern : string_list(*lib, where + " lib"))
          corner.lib_patterns.push_back(absolute_path_under(expand(pattern, variables, where + " lib"), project_root));
      configuration.corners.push_back(std::move(corner));
    }
  }

  // Library
  if (const toml::node* library = table.get("library")) {
    const toml::table* entries = library->as_table();
    if (!entries) throw Error(path + ": [library] is not a table");
    if (const toml::node* cells = entries->get("cells"))
      for (const std::string& cell : string_list(*cells, path + ": library cells")) configuration.cells.push_back(cell);
    if (const toml::node* netlist = entries->get("netlist")) {
      auto pattern = netlist->value<std::string>();
      if (!pattern) throw Error(path + ": library netlist is not a string");
      configuration.netlist_kind = netlist_kind_of(*pattern);
      configuration.extracted = true;
    }
    for (const char* other : {"parasitics", "schematic"})
      if (entries->get(other)) {
        configuration.netlist_kind.clear();
        configuration.extracted = configuration.extracted || std::string(other) == "parasitics";
      }
  }

  // Limits, which can only tighten signoff's bars
  if (const toml::node* limits = table.get("limits")) {
    const toml::table* entries = limits->as_table();
    if (!entries) throw Error(path + ": [limits] is not a table");
    for (const auto& [key, value] : *entries)
      if (auto number = value.value<double>()) configuration.limits[std::string(key.str())] = *number;
  }

  // Included files add up
  if (const toml::node* include = table.get("include"))
    for (const std::string& included : string_list(*include, path + ": include"))
      read_into(expand(included, variables, path + ": include"), project_root, configuration, chain);
  chain.pop_back();
}

}  // namespace

std::string absolute_path_under(const std::string& path, const std::string& root) {
  fs::path result = path;
  if (result.is_relative()) result = fs::absolute(root) / result;
  return result.lexically_normal().string();
}

SignoffConfiguration read_signoff_configuration(const std::string& path, const std::string& project_root) {
  SignoffConfiguration configuration;
  configuration.path = path;
  configuration.netlist_kind = "plain";
  std::vector<std::string> chain;
  read_into(path, project_root, configuration, chain);
  return configuration;
}

std::vector<SignoffConfiguration> configurations_named(const std::string& name, const std::string& folder,
                                                       const std::string& project_root) {
  if (name == "*") return {};
  std::vector<std::string> files;
  if (name.find('*') == std::string::npos) {
    files.push_back((fs::path(folder) / (name + ".toml")).string());
    if (!fs::is_regular_file(files.back()))
      throw Error("pending row of " + name + ": no signoff configuration " + files.back());
  } else {
    if (fs::is_directory(folder))
      for (const auto& entry : fs::directory_iterator(folder))
        if (entry.path().extension() == ".toml" &&
            fnmatch(name.c_str(), entry.path().stem().string().c_str(), 0) == 0)
          files.push_back(entry.path().string());
    std::sort(files.begin(), files.end());
    if (files.empty()) throw Error("pending row of " + name + ": no signoff configuration in " + folder + " matches");
  }

  std::vector<SignoffConfiguration> configurations;
  for (const std::string& file : files) {
    SignoffConfiguration configuration = read_signoff_configuration(file, project_root);
    if (configuration.name != fs::path(file).stem().string())
      throw Error("signoff configuration " + file + " is named " + configuration.name +
                  ", so a pending row cannot name it by its file");
    configurations.push_back(std::move(configuration));
  }
  return configurations;
}

bool configuration_names_library(const SignoffConfiguration& configuration, const std::string& library_path) {
  const std::string library = absolute_path_under(library_path, ".");
  for (const SignoffCorner& corner : configuration.corners)
    for (const std::string& pattern : corner.lib_patterns)
      if (fnmatch(pattern.c_str(), library.c_str(), FNM_PATHNAME) == 0) return true;
  return false;
}

bool configuration_covers_corner(const SignoffConfiguration& configuration, const std::string& corner,
                                 const std::string& kind, const std::string& library_path) {
  const std::string library = absolute_path_under(library_path, ".");
  for (const SignoffCorner& entry : configuration.corners) {
    if (entry.name != corner) continue;
    if (entry.lib_patterns.empty()) {
      if (configuration.netlist_kind.empty())
        throw Error("signoff configuration " + configuration.path + " drops the lib of corner " + corner +
                    ", and its netlist is not build/netlists/{cell}.KIND.spice, so no library of the corner "
                    "can be told");
      return configuration.netlist_kind == kind;
    }
    for (const std::string& pattern : entry.lib_patterns)
      if (fnmatch(pattern.c_str(), library.c_str(), FNM_PATHNAME) == 0) return true;
  }
  return false;
}

}  // namespace ct
