// ---------------------------------------------------------------------------
// characterise.cpp - one cell at one corner and netlist kind
// ---------------------------------------------------------------------------
#include "flow/characterise.h"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>
#include <thread>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "core/provenance.h"
#include "db/database.h"
#include "flow/cell_model.h"
#include "flow/constraint_tables.h"
#include "liberty/kit_reader.h"
#include "liberty/writer.h"
#include "logic/arcs.h"
#include "logic/function.h"
#include "logic/sequential_arcs.h"
#include "measure/input_cap.h"
#include "measure/refine.h"
#include "netlist/subckt_reader.h"
#include "report/cell_report.h"
#include "spec/cell_spec.h"
#include "spec/corners.h"

namespace fs = std::filesystem;

namespace ct {

namespace {

CornerSpec find_corner(const std::vector<CornerSpec>& corners, const std::string& name) {
  for (const auto& corner : corners)
    if (corner.corner.name == name) return corner;
  throw Error("corner " + name + " is not in the corner set");
}

double extracted_area_um2(const std::string& netlist_json, const std::string& cell) {
  std::ifstream in(netlist_json);
  if (!in) throw Error("no netlist check for " + cell + ": " + netlist_json + " is missing (run `celltiming netlist`)");
  try {
    return nlohmann::json::parse(in).at("area_um2").get<double>();
  } catch (const nlohmann::json::exception& error) {
    throw Error(netlist_json + ": " + error.what());
  }
}

}  // namespace

void check_settled_span(const SettledDelayGrid& settled, const Grid& shipped, const std::string& cell) {
  const std::pair<const char*, std::pair<const std::vector<double>*, const std::vector<double>*>> axes[] = {
      {"index_1", {&settled.index_1, &shipped.input_transition_ns}},
      {"index_2", {&settled.index_2, &shipped.output_load_pf}}};
  for (const auto& [name, axis] : axes) {
    const auto& [own, kit] = axis;
    if (kit->empty())
      throw Error(cell + ": the shipped grid of " + settled.related_pin + " -> " + settled.pin + " has no " + name);
    for (double end : {kit->front(), kit->back()})
      if (std::find(own->begin(), own->end(), end) == own->end())
        throw Error(fmt::format("{}: settled_delay_grid {} -> {} of {} at {}: {} does not hold the shipped grid's end "
                                "{:g}, so it would not span the kit's range {:g} to {:g}",
                                cell, settled.related_pin, settled.pin, settled.kind, settled.corner, name, end,
                                kit->front(), kit->back()));
  }
}

CellSetup set_up_cell(const CharacteriseOptions& options) {
  bool known_kind = false;
  for (const char* kind : kNetlistKinds) known_kind = known_kind || options.kind == kind;
  if (!known_kind) throw Error("unknown netlist kind " + options.kind + " (rc, plain, c or rc_all)");

  // Control files and corner
  CellSetup setup;
  setup.control = read_control_files(options.control_files);
  const ControlFiles& control = setup.control;
  if (control.cell.name != options.cell)
    throw Error("control files describe " + control.cell.name + ", not " + options.cell);
  setup.corner = find_corner(read_corners({options.corners_file}, control.defaults.kit), options.corner);

  // Header and grids of the shipped corner that gives them
  KitLiberty grid_library(setup.corner.corner.grid_lib);
  KitCell kit_cell = grid_library.cell(options.cell);

  // Netlist of this kind and the area of the extraction run
  const std::string netlists = options.build_root + "/netlists";
  const std::string netlist_path = netlists + "/" + options.cell + "." + options.kind + ".spice";
  Subckt subckt = read_subckt(netlist_path, options.cell);
  check_cell_ports(control.cell, subckt.ports, netlist_path);
  setup.area_um2 = extracted_area_um2(netlists + "/" + options.cell + ".netlist.json", options.cell);

  // Arcs from each output's function, and a flop's from its ff group
  std::unique_ptr<Function> next_state, clear;
  if (control.cell.has_ff) {
    next_state = std::make_unique<Function>(control.cell.ff.next_state);
    if (!control.cell.ff.clear.empty()) clear = std::make_unique<Function>(control.cell.ff.clear);
  }
  for (const auto& pin : control.cell.pins) {
    if (pin.direction != "output") continue;
    const Function function(pin.function);
    std::vector<ArcGroup> pin_groups =
        control.cell.has_ff
            ? enumerate_sequential_arcs(pin.name, function, {control.cell.ff.clocked_on, next_state.get(), clear.get()},
                                        control.cell.input_pins())
            : enumerate_arcs(pin.name, function, control.cell.input_pins());
    setup.groups.insert(setup.groups.end(), pin_groups.begin(), pin_groups.end());
  }
  if (setup.groups.empty()) throw Error(options.cell + " has no timing arc");

  LoadDelayCell& request = setup.request;
  request.cell = options.cell;
  request.netlist_kind = options.kind;
  request.netlist_path = netlist_path;
  request.ports = subckt.ports;
  for (const auto& pin : control.cell.pins)
    if (pin.direction == "output") request.outputs.push_back(pin.name);
  request.model_lib_path = control.defaults.kit.model_lib_path();
  request.template_path = options.deck_template;
  request.clock_q_template_path = options.clock_q_template;
  request.clear_template_path = options.clear_template;
  request.run_root = options.build_root + "/run";
  request.corner = setup.corner.corner;
  request.header = grid_library.header();
  request.settings = control.defaults.load_delay;
  request.flop_settings = control.defaults.clock_q;
  for (const auto& group : setup.groups) {
    const std::pair<std::string, std::string> pins{group.related_pin, group.output_pin};
    if (request.grids.count(pins)) continue;
    const Grid& shipped = kit_cell.grid(group.output_pin, group.related_pin);
    const SettledDelayGrid* settled =
        control.cell.settled_delay_grid(options.corner, options.kind, group.related_pin, group.output_pin);
    if (!settled) {
      request.grids[pins] = shipped;
      continue;
    }
    check_settled_span(*settled, shipped, options.cell);
    request.grids[pins] = {settled->index_1, settled->index_2};
    request.settled.insert(pins);
  }

  // A settled grid of this run that no arc takes is a misnamed pair
  for (const auto& grid : control.cell.settled_delay_grids)
    if (grid.corner == options.corner && grid.kind == options.kind &&
        !request.grids.count({grid.related_pin, grid.pin}))
      throw Error(fmt::format("{}: settled_delay_grid {} -> {} of {} at {} names no timing arc", options.cell,
                              grid.related_pin, grid.pin, grid.kind, grid.corner));

  setup.grid_cell = kit_cell;
  setup.run.simulator_command = control.defaults.simulator.command;
  setup.run.jobs = options.jobs ? options.jobs : std::max(1u, std::thread::hardware_concurrency());
  return setup;
}

void characterise(const CharacteriseOptions& options) {
  check_constraint_table_names(options.constraint_tables);
  const CellSetup setup = set_up_cell(options);
  const ControlFiles& control = setup.control;
  const CornerSpec& corner = setup.corner;
  const std::vector<ArcGroup>& groups = setup.groups;
  const LoadDelayCell& request = setup.request;
  const RunOptions& run = setup.run;
  const std::string& netlist_path = request.netlist_path;
  const double area_um2 = setup.area_um2;

  Cache cache = checkout_cache(options.build_root, control.defaults.simulator.command, options.fresh);
  RefinedLoadDelay measured = measure_load_delay_refined(request, groups, cache, run, control.defaults.refine);
  const std::vector<PinCapacitanceRecord> input_capacitance =
      measure_input_capacitance(request, control.cell.input_pins(), groups, options.input_cap_template,
                                control.defaults.input_cap, cache, run);
  const std::vector<ConstraintTableRecord> constraint_tables =
      control.cell.has_ff ? measure_data_pin_tables(setup, options.constraint_template, cache,
                                                    settled_constraint_grids(setup, options.corner, options.kind),
                                                    options.constraint_tables)
                          : std::vector<ConstraintTableRecord>{};

  // Database, then the writers read it
  CellRecord record;
  record.cell = options.cell;
  record.kind = options.kind;
  record.corner = corner.corner;
  record.netlist = netlist_path;
  record.provenance = run_provenance(options.command_line);
  record.model = build_cell_model(control.cell, area_um2, groups, measured.states, measured.grids, record.states);
  set_input_capacitance(record.model, input_capacitance);

  // A missed constraint table leaves the cell a measured miss, written without it
  std::vector<ConstraintTableRecord> written_tables;
  for (const ConstraintTableRecord& table : constraint_tables)
    if (!table.missed) written_tables.push_back(table);
  set_constraint_groups(record.model, written_tables);
  record.input_capacitance = input_capacitance;
  record.constraint_tables = constraint_tables;
  record.added_points = measured.added_points;
  record.settled = measured.settled;
  record.midpoints = measured.checks;
  record.unseen = measured.unseen;
  record.unseen_rounds = measured.unseen_rounds;
  record.missed = measured.missed;
  record.miss_check = measured.miss_check;
  record.worst_miss = measured.worst_miss;
  record.worst_miss_bound_ns = measured.worst_miss_bound_ns;
  const std::string tail = options.kind + "/" + options.corner + "/" + options.cell;
  const std::string database_path = options.build_root + "/db/" + tail + ".json";
  write_database(record, database_path);

  CellRecord stored = read_database(database_path);
  const std::string liberty_path = options.build_root + "/lib/" + tail + ".lib";
  fs::create_directories(fs::path(liberty_path).parent_path());
  write_cell_liberty(liberty_path, "celltiming_" + options.kind + "_" + options.corner, stored.provenance,
                     request.header, stored.corner, stored.model);

  const std::string report_path =
      options.report_path.empty() ? options.build_root + "/reports/" + tail + ".rpt" : options.report_path;
  write_cell_report(report_path, stored, corner.extrapolates);
  std::cout << "celltiming: " << options.cell << " " << options.corner << " " << options.kind << ": "
            << database_path << ", " << liberty_path << ", " << report_path << "\n";

  // A measured miss is no error here: the merge fails on it unless signoff/pending holds a present row
  if (any_miss(stored))
    std::cout << "celltiming: " << options.cell << " " << options.corner << " " << options.kind << ": "
              << describe_misses(stored) << "\n";
}

void add_characterise_options(CLI::App& app, CharacteriseOptions& options) {
  app.add_option("-c,--cell", options.cell, "Cell to characterise (full kit name)");
  app.add_option("--corner", options.corner, "Corner of corners.toml");
  app.add_option("--kind", options.kind, "Netlist kind: rc (Magic RC extraction) or plain (kit SPICE)");
  app.add_option("-o,--report", options.report_path, "Report file (default build/reports/KIND/CORNER/CELL.rpt)");
  app.add_option("-j,--jobs", options.jobs, "ngspice sessions at once (default: the core count)");
  app.add_flag("--fresh", options.fresh, "Ignore the cache and run every session");
  // -s keeps the Autochar meaning: reuse cached outputs, which is already the default
  app.add_flag("-s,--skip-cached", "Reuse cached results whose deck hash matches (the default)");
  app.add_option("--corners", options.corners_file, "Corner set");
  app.add_option("--build", options.build_root, "Build folder");
  app.add_option("--deck", options.deck_template, "Load-delay deck template");
  app.add_option("--input-cap-deck", options.input_cap_template, "Input-capacitance deck template");
  app.add_option("--clock-q-deck", options.clock_q_template, "Clock-to-Q deck template of a flop");
  app.add_option("--clear-deck", options.clear_template, "Clear deck template of a flop");
  app.add_option("--constraint-deck", options.constraint_template, "Setup and hold deck template of a flop");
  // One token split at commas, so that the control files after it stay positionals
  app.add_option_function<std::string>(
      "--constraint-tables",
      [&options](const std::string& list) {
        options.constraint_tables.clear();
        std::size_t start = 0;
        while (start <= list.size()) {
          const std::size_t comma = std::min(list.find(',', start), list.size());
          options.constraint_tables.push_back(list.substr(start, comma - start));
          start = comma + 1;
        }
      },
      "Setup and hold tables of a flop to measure, as TIMING_TYPE/CONSTRAINT,... (default: all four)");
  app.add_option("input", options.control_files, "Control files, read in order (later keys override)");
}

}  // namespace ct
