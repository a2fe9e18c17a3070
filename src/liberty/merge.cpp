// ---------------------------------------------------------------------------
// merge.cpp - one library from one-cell libraries
// ---------------------------------------------------------------------------
#include "liberty/merge.h"

#include <filesystem>
#include <map>
#include <sstream>

#include <fmt/format.h>

#include "core/types.h"
#include "db/database.h"
#include "liberty/pending.h"
#include "liberty/printer.h"

namespace fs = std::filesystem;

namespace ct {

namespace {

std::string value_text(const std::vector<LibertyValue>& values) {
  std::string text;
  for (const auto& value : values) {
    if (!text.empty()) text += ", ";
    text += value.quoted ? "\"" + value.text + "\"" : value.text;
  }
  return text;
}

// Repeated attributes (voltage_map, define) are told apart by their first value
std::map<std::string, std::string> attribute_table(const LibertyGroup& library) {
  std::map<std::string, int> counts;
  for (const auto& attribute : library.attributes) ++counts[attribute.name];
  std::map<std::string, std::string> table;
  for (const auto& attribute : library.attributes) {
    std::string key = attribute.name;
    if (counts[attribute.name] > 1 && !attribute.values.empty())
      key += "(" + attribute.values.front().text + ")";
    if (!table.emplace(key, value_text(attribute.values)).second)
      throw Error("library attribute " + key + " is given twice");
  }
  return table;
}

std::string group_text(const LibertyGroup& group) {
  std::ostringstream text;
  print_liberty_group(text, group);
  return text.str();
}

std::string group_key(const LibertyGroup& group) { return group.type + "(" + group.name() + ")"; }

// Library-level groups other than cells and templates, by type and name
std::map<std::string, std::string> header_groups(const LibertyGroup& library) {
  std::map<std::string, std::string> table;
  for (const auto& group : library.groups) {
    if (group.type == "cell" || group.type == "lu_table_template") continue;
    if (!table.emplace(group_key(group), group_text(group)).second)
      throw Error("library group " + group_key(group) + " is given twice");
  }
  return table;
}

void compare_tables(const std::map<std::string, std::string>& first,
                    const std::map<std::string, std::string>& other, const std::string& what,
                    const std::string& first_path, const std::string& other_path) {
  for (const auto& [key, text] : first) {
    auto found = other.find(key);
    if (found == other.end())
      throw Error(what + " " + key + " is in " + first_path + " but not in " + other_path);
    if (found->second != text)
      throw Error(what + " " + key + " differs: " + first_path + " has " + text + ", " +
                  other_path + " has " + found->second);
  }
  for (const auto& [key, text] : other)
    if (!first.count(key))
      throw Error(what + " " + key + " is in " + other_path + " but not in " + first_path);
}

std::size_t index_size(const LibertyGroup& group, const char* index, const std::string& path) {
  const LibertyAttribute* attribute = group.find_attribute(index);
  if (!attribute) return 0;
  if (attribute->values.size() != 1)
    throw Error(path + ":" + std::to_string(attribute->line) + ": " + index + " of " +
                group_key(group) + " is not one string");
  return liberty_number_list(attribute->values.front(), path, attribute->line).size();
}

}  // namespace

LibertyGroup merge_libraries(const std::vector<SourcedLibrary>& inputs,
                             const std::string& library_name,
                             const std::set<std::string>& left_out) {
  if (inputs.empty()) throw Error("merge: no input libraries");
  const SourcedLibrary& first = inputs.front();
  auto first_attributes = attribute_table(first.library);
  auto first_groups = header_groups(first.library);

  LibertyGroup merged;
  merged.type = "library";
  merged.args = {{library_name, false}};
  merged.attributes = first.library.attributes;
  for (const auto& group : first.library.groups)
    if (group.type != "cell" && group.type != "lu_table_template") merged.groups.push_back(group);

  // Templates by name, then cells in input order
  struct Template {
    const LibertyGroup* group;
    std::string path;
    std::size_t rows, columns;
  };
  std::vector<std::string> template_order;
  std::map<std::string, Template> templates;
  std::vector<LibertyGroup> cells;
  std::map<std::string, std::string> cell_paths;
  for (const auto& input : inputs) {
    if (input.library.type != "library")
      throw Error(input.path + ": top group is " + input.library.type + ", not library");
    if (&input != &first) {
      compare_tables(first_attributes, attribute_table(input.library), "library attribute",
                     first.path, input.path);
      compare_tables(first_groups, header_groups(input.library), "library group", first.path,
                     input.path);
    }
    std::size_t cell_count = 0;
    for (const auto& group : input.library.groups) {
      if (group.type == "lu_table_template") {
        Template entry{&group, input.path, index_size(group, "index_1", input.path),
                       index_size(group, "index_2", input.path)};
        auto [slot, inserted] = templates.emplace(group.name(), entry);
        if (inserted) {
          template_order.push_back(group.name());
        } else if (slot->second.rows != entry.rows || slot->second.columns != entry.columns) {
          throw Error("lu_table_template " + group.name() + " is " +
                      std::to_string(slot->second.rows) + " x " +
                      std::to_string(slot->second.columns) + " in " + slot->second.path +
                      " but " + std::to_string(entry.rows) + " x " +
                      std::to_string(entry.columns) + " in " + input.path);
        } else if (group_text(*slot->second.group) != group_text(group)) {
          throw Error("lu_table_template " + group.name() + " differs between " +
                      slot->second.path + " and " + input.path);
        }
      } else if (group.type == "cell") {
        ++cell_count;
        auto [slot, inserted] = cell_paths.emplace(group.name(), input.path);
        if (!inserted)
          throw Error("cell " + group.name() + " is in both " + slot->second + " and " +
                      input.path);
        if (!left_out.count(group.name())) cells.push_back(group);
      }
    }
    if (cell_count == 0) throw Error(input.path + ": library without a cell");
  }

  for (const auto& name : template_order) merged.groups.push_back(*templates.at(name).group);
  for (auto& cell : cells) merged.groups.push_back(std::move(cell));
  return merged;
}

MergeResult merge_liberty_files(const MergeRequest& request) {
  if (request.kind.empty()) throw Error("merge: --kind is empty");
  if (request.corner.empty()) throw Error("merge: --corner is empty");
  if (request.output_path.empty()) throw Error("merge: no output file");
  if (request.input_paths.empty()) throw Error("merge: no input libraries");
  if (request.database_folder.empty()) throw Error("merge: no database folder (--db build/db/KIND/CORNER)");

  MergeResult result;
  LibertyPending pending;
  if (!request.pending_path.empty())
    pending = liberty_pending(read_pending_file(request.pending_path), request.corner, request.kind,
                              request.output_path, request.pending_path);

  std::vector<SourcedLibrary> inputs;
  for (const auto& path : request.input_paths) inputs.push_back({path, read_liberty_file(path)});
  const std::string name = request.library_name.empty()
                               ? "celltiming_" + request.kind + "_" + request.corner
                               : request.library_name;

  std::set<std::string> left_out;
  for (const auto& [cell, reason] : pending.cells) left_out.insert(cell);
  LibertyGroup merged = merge_libraries(inputs, name, left_out);

  // Measured misses come from each input cell's database, which the run that
  // wrote its Liberty wrote first; a missing or unreadable database fails.
  std::vector<std::string> input_cells;
  std::map<std::string, std::string> misses;
  for (const auto& input : inputs)
    for (const LibertyGroup* cell : input.library.find_groups("cell")) {
      const std::string path = request.database_folder + "/" + cell->name() + ".json";
      const CellRecord record = read_database(path);
      if (record.cell != cell->name() || record.kind != request.kind || record.corner.name != request.corner)
        throw Error(fmt::format("merge: {} holds {} kind {} at {}, not {} kind {} at {}", path, record.cell,
                                record.kind, record.corner.name, cell->name(), request.kind, request.corner));
      input_cells.push_back(cell->name());
      if (any_miss(record)) misses[cell->name()] = describe_misses(record);
    }

  // A corner left out whole writes nothing, and a library left from an
  // earlier run is removed, so that no check reads it as this run's
  if (pending.whole_corner) {
    result.message = fmt::format("corner {} is left out by {} ({}); {} not written", request.corner,
                                 pending.corner_key, pending.corner_reason, request.output_path);
    if (fs::exists(request.output_path)) {
      fs::remove(request.output_path);
      result.message += fmt::format("\nremoved {} of an earlier run", request.output_path);
    }
    for (const std::string& cell : input_cells) {
      auto key = pending.cell_keys.find(cell);
      result.message += "\n  " + cell + ": " +
                        (key == pending.cell_keys.end()
                             ? std::string("no row of its own")
                             : fmt::format("left out by {} ({})", key->second, pending.cells.at(cell)));
      result.message += misses.count(cell) ? ", which " + misses.at(cell) : ", no miss in its database";
      if (key != pending.cell_keys.end()) result.left_out.push_back(cell);
    }
    return result;
  }

  std::string unexcused;
  for (const auto& [cell, miss] : misses)
    if (!left_out.count(cell)) unexcused += fmt::format("\n  {} at {}: {}", cell, request.corner, miss);
  if (!unexcused.empty())
    throw Error(fmt::format("merge: {} not written; cells without a NAME:liberty:CELL/{}/present row of a "
                            "configuration that writes the library in {}:{}",
                            request.output_path, request.corner,
                            request.pending_path.empty() ? "a pending file (none given)" : request.pending_path,
                            unexcused));

  if (merged.find_groups("cell").empty()) {
    std::string rows;
    for (const std::string& cell : input_cells)
      rows += fmt::format("\n  {}: left out by {} ({})", cell, pending.cell_keys.at(cell), pending.cells.at(cell));
    throw Error(fmt::format("merge: every cell is left out, and no row NAME:liberty:{}/present of a configuration "
                            "that writes {} leaves out the corner; {} not written:{}",
                            request.corner, request.output_path, request.output_path, rows));
  }

  write_liberty_file(request.output_path, merged, request.provenance);

  result.written = true;
  std::size_t cell_count = merged.find_groups("cell").size();
  result.message = "wrote " + request.output_path + ": library " + name + ", " +
                   std::to_string(cell_count) + " cells";
  // Report only the pending cells that an input held
  for (const auto& [cell, reason] : pending.cells) {
    bool in_inputs = false;
    for (const auto& input : inputs)
      if (input.library.find_group("cell", cell)) in_inputs = true;
    if (!in_inputs) continue;
    result.left_out.push_back(cell);
    result.message += "\nleft out " + cell + " (" + reason + ")";
    if (misses.count(cell)) result.message += ", which " + misses.at(cell);
  }
  return result;
}

}  // namespace ct
