// ---------------------------------------------------------------------------
// load_delay.cpp - load-delay tables of a cell's arc states
// ---------------------------------------------------------------------------
#include "measure/load_delay.h"

#include <cmath>
#include <filesystem>
#include <map>
#include <set>

#include "deck/flop_deck.h"
#include "deck/load_delay_deck.h"

namespace fs = std::filesystem;

namespace ct {

namespace {

// Index of the grid value the deck echoed back; the echo is the writer's
// shortest round-trip text, so only rounding noise is allowed
std::size_t grid_index(const std::vector<double>& grid, double value, const char* name) {
  for (std::size_t index = 0; index < grid.size(); ++index)
    if (std::fabs(grid[index] - value) <= 1e-9 * std::fabs(grid[index])) return index;
  throw Error(std::string("CT line ") + name + " = " + std::to_string(value) + " is not on the grid");
}

// Points of one block from its CT lines; throws where a line lies off the
// block's grid, a point comes twice or the lines leave a point out
LoadDelayPoints block_points(const LoadDelayBlock& block, const std::vector<CtRecord>& records) {
  LoadDelayPoints points{block.state, block.tag, {}, "", false, {}};
  const Grid grid{block.slews_ns, block.loads_pf};
  for (const CtRecord& record : records) {
    const double slew_ns = grid.input_transition_ns[grid_index(grid.input_transition_ns, record.at("slew_ns"), "slew_ns")];
    const double load_pf = grid.output_load_pf[grid_index(grid.output_load_pf, record.at("load_pf"), "load_pf")];
    auto& values = points.values_ns[{slew_ns, load_pf}];
    if (!values.empty())
      throw Error("CT lines measure slew " + std::to_string(slew_ns) + " ns, load " + std::to_string(load_pf) +
                  " pF twice");
    for (const std::string& name : load_delay_table_names(block.state)) values[name] = record.at(name + "_ns");
    const double doublings = record.at("window_doublings");
    if (!(doublings >= 0) || doublings != std::floor(doublings))
      throw Error("CT line window_doublings = " + std::to_string(doublings) + " is not a count");
    points.windows[{slew_ns, load_pf}] = {record.at("half_period_ns"), static_cast<int>(doublings)};
  }
  if (points.values_ns.size() != block.slews_ns.size() * block.loads_pf.size())
    throw Error("CT lines do not cover the block");
  return points;
}

}  // namespace

LoadDelayDeckInputs cell_deck_inputs(const LoadDelayCell& cell, const ArcState& state,
                                     const std::string& template_text) {
  LoadDelayDeckInputs inputs;
  inputs.template_text = template_text;
  inputs.state = state;
  inputs.cell = cell.cell;
  inputs.ports = cell.ports;
  for (const std::string& output : cell.outputs)
    if (output != state.output_pin) inputs.open_outputs.push_back(output);
  inputs.netlist_path = fs::absolute(cell.netlist_path).string();
  inputs.model_lib_path = fs::absolute(cell.model_lib_path).string();
  inputs.corner = cell.corner;
  inputs.header = cell.header;
  return inputs;
}

std::string load_delay_session_name(const ArcState& state) {
  const std::string kind = state.timing_type == "rising_edge" ? "clock_q" : state.sequential() ? "clear" : "load_delay";
  std::string name = kind + "_" + state.related_pin + "_" + state.output_pin;
  for (const auto& [pin, level] : state.side) name += "_" + pin + (level ? "_1" : "_0");
  return name;
}

std::vector<LoadDelayPoints> measure_load_delay_blocks(const LoadDelayCell& cell,
                                                       const std::vector<LoadDelayBlock>& blocks, Cache& cache,
                                                       const RunOptions& options) {
  // Decks, one per block; a flop's templates are read only where its arcs are
  std::map<std::string, std::string> template_of;
  auto template_text = [&](const std::string& path) -> const std::string& {
    auto found = template_of.find(path);
    if (found == template_of.end()) found = template_of.emplace(path, read_deck_template(path)).first;
    return found->second;
  };
  const fs::path cell_folder = fs::path(cell.run_root) / cell.netlist_kind / cell.corner.name / cell.cell;
  std::vector<Session> sessions;
  std::set<std::string> names;
  for (const LoadDelayBlock& block : blocks) {
    if (block.slews_ns.empty() || block.loads_pf.empty())
      throw Error("load_delay: block " + block.tag + " of " + cell.cell + " has no point");
    const std::string& timing_type = block.state.timing_type;
    LoadDelayDeckInputs inputs =
        cell_deck_inputs(cell, block.state,
                         template_text(timing_type == "rising_edge" ? cell.clock_q_template_path
                                       : timing_type == "clear"     ? cell.clear_template_path
                                                                    : cell.template_path));
    inputs.slews_ns = block.slews_ns;
    inputs.loads_pf = block.loads_pf;
    inputs.settings = block.state.sequential() ? cell.flop_settings : cell.settings;

    Session session;
    session.name = load_delay_session_name(block.state) + (block.tag.empty() ? "" : "_" + block.tag);
    if (!names.insert(session.name).second) throw Error("load_delay: session " + session.name + " given twice");
    session.run_folder = (cell_folder / session.name).string();
    session.deck_text = timing_type == "rising_edge" ? write_clock_q_deck(inputs, clock_q_pulses())
                        : timing_type == "clear"     ? write_clear_deck(inputs)
                                                     : write_load_delay_deck(inputs);
    session.expected_keys = load_delay_ct_keys(block.state);
    session.expected_lines = inputs.slews_ns.size() * inputs.loads_pf.size();
    session.check_records = [block](const std::vector<CtRecord>& records) { block_points(block, records); };
    sessions.push_back(std::move(session));
  }

  // Run, then points; every failure is listed
  const std::vector<SessionResult> outcomes = run_sessions(sessions, options, &cache);
  std::vector<LoadDelayPoints> results;
  std::string failures;
  for (std::size_t index = 0; index < sessions.size(); ++index) {
    const SessionResult& outcome = outcomes[index];
    const LoadDelayBlock& block = blocks[index];
    LoadDelayPoints points{block.state, block.tag, {}, outcome.key, outcome.from_cache, {}};
    try {
      if (!outcome.ok) throw Error(outcome.failure);
      points = block_points(block, outcome.records);
      points.deck_hash = outcome.key;
      points.from_cache = outcome.from_cache;
    } catch (const std::exception& error) {
      failures += std::string("\n  ") + sessions[index].name + ": " + error.what();
    }
    results.push_back(std::move(points));
  }
  if (!failures.empty())
    throw Error("load_delay of " + cell.cell + " at " + cell.corner.name + " failed:" + failures);
  return results;
}

std::vector<LoadDelayTables> measure_load_delay(const LoadDelayCell& cell, const std::vector<ArcGroup>& groups,
                                                Cache& cache, const RunOptions& options) {
  std::vector<LoadDelayBlock> blocks;
  std::vector<const Grid*> grids;
  for (const ArcGroup& group : groups) {
    for (const ArcState& state : group.states) {
      auto grid = cell.grids.find({state.related_pin, state.output_pin});
      if (grid == cell.grids.end())
        throw Error("load_delay: no grid for " + state.related_pin + " -> " + state.output_pin + " of " + cell.cell);
      blocks.push_back({state, grid->second.input_transition_ns, grid->second.output_load_pf, ""});
      grids.push_back(&grid->second);
    }
  }
  const std::vector<LoadDelayPoints> measured = measure_load_delay_blocks(cell, blocks, cache, options);
  std::vector<LoadDelayTables> results;
  for (std::size_t index = 0; index < measured.size(); ++index) {
    const LoadDelayPoints& points = measured[index];
    results.push_back({points.state, load_delay_tables(points.state, *grids[index], {&points}), points.deck_hash,
                       points.from_cache});
  }
  return results;
}

std::map<std::string, Table2D> load_delay_tables(const ArcState& state, const Grid& grid,
                                                 const std::vector<const LoadDelayPoints*>& points) {
  std::map<std::string, Table2D> tables;
  for (const std::string& name : load_delay_table_names(state)) {
    Table2D& table = tables[name];
    table.index_1 = grid.input_transition_ns;
    table.index_2 = grid.output_load_pf;
    for (double slew_ns : grid.input_transition_ns)
      for (double load_pf : grid.output_load_pf) {
        const std::map<std::string, double>* found = nullptr;
        for (const LoadDelayPoints* block : points) {
          auto values = block->values_ns.find({slew_ns, load_pf});
          if (values != block->values_ns.end()) found = &values->second;
        }
        if (!found)
          throw Error("load_delay: no measured point at slew " + std::to_string(slew_ns) + " ns, load " +
                      std::to_string(load_pf) + " pF for " + state.related_pin + " when " + state.when());
        table.values.push_back(found->at(name));
      }
  }
  return tables;
}

}  // namespace ct
