// ---------------------------------------------------------------------------
// path_command.cpp - the celltiming paths subcommand
// ---------------------------------------------------------------------------
#include "paths/path_command.h"

#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>
#include <thread>

#include <fmt/format.h>

#include "core/provenance.h"
#include "core/text_file.h"
#include "deck/load_delay_deck.h"
#include "liberty/pending.h"
#include "logic/sequential_arcs.h"
#include "netlist/subckt_reader.h"
#include "paths/path_check.h"
#include "paths/path_deck.h"
#include "spec/corners.h"
#include "spice/runner.h"

namespace fs = std::filesystem;

namespace ct {

namespace {

struct PathsRequest {
  std::string kind;
  std::string corner;
  std::string liberty_path;  // default build/lib/KIND/CORNER.lib
  std::string paths_file = "tests/cases/paths/paths.toml";
  std::vector<std::string> names;
  std::string pending_path;
  std::string database_folder;  // "" when not given
  std::string build_root = "build";
  std::string corners_file = "corners.toml";
  std::string deck_template = "decks/path.sp";
  std::string clock_deck_template = "decks/clock_path.sp";
  std::string clear_deck_template = "decks/clear_path.sp";
  std::string sta_script = "sta/paths.tcl";
  std::string flop_sta_script = "sta/flop_paths.tcl";
  std::string sta_command = "sta";
  std::vector<std::string> control_files;
  unsigned jobs = 0;
  bool fresh = false;
  bool write_spef = false;
};

// The command as typed, for the report's provenance
std::string command_text(const PathsRequest& request) {
  std::string text = "celltiming paths --kind " + request.kind + " --corner " + request.corner;
  if (!request.liberty_path.empty()) text += " --liberty " + request.liberty_path;
  text += " --paths " + request.paths_file;
  for (const std::string& name : request.names) text += " --path " + name;
  if (!request.pending_path.empty()) text += " --pending " + request.pending_path;
  if (!request.database_folder.empty()) text += " --db " + request.database_folder;
  for (const std::string& file : request.control_files) text += " " + file;
  return text;
}

void write_file(const std::string& path, const std::string& text) {
  fs::create_directories(fs::path(path).parent_path());
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  if (!out) throw Error("cannot write " + path);
}

// Names the control file without its folder, so that the check does not
// depend on how the file was spelt on the command line
std::string spef_generator_line(const PathsRequest& request, const std::string& path_name) {
  return "Written by celltiming paths --write-spef from " + fs::path(request.paths_file).filename().string() +
         " (path " + path_name + "); the wire of the path's deck is the same ladder";
}

void run_paths(const PathsRequest& request) {
  // Settings, corner and library
  const Defaults defaults = read_defaults(request.control_files);
  CornerSpec corner;
  bool corner_found = false;
  for (const CornerSpec& candidate : read_corners({request.corners_file}, defaults.kit))
    if (candidate.corner.name == request.corner) {
      corner = candidate;
      corner_found = true;
    }
  if (!corner_found) throw Error("corner " + request.corner + " is not in the corner set");
  const std::string liberty_path = request.liberty_path.empty()
                                       ? request.build_root + "/lib/" + request.kind + "/" + request.corner + ".lib"
                                       : request.liberty_path;
  LibertyPending pending;
  if (!request.pending_path.empty())
    pending = liberty_pending(read_pending_file(request.pending_path), request.corner, request.kind, liberty_path,
                              request.pending_path);
  const std::string report_root = request.build_root + "/reports/paths/" + request.kind + "/" + request.corner;

  // A corner left out whole has no library to time
  if (pending.whole_corner) {
    const std::string why = fmt::format("no path timed: corner {} is left out by {} ({}), so {} is not written",
                                        request.corner, pending.corner_key, pending.corner_reason, liberty_path);
    write_file(report_root + "/paths.txt", "Timed paths, " + request.kind + " netlists, " + request.corner + "\n" +
                                               run_provenance(command_text(request)) + "\n\n" + why + "\n");
    fs::remove(report_root + "/paths.csv");
    std::cout << "celltiming paths: " << request.kind << " " << request.corner << ": " << why << "\n";
    return;
  }

  const KitLiberty liberty(liberty_path, LibertyOrigin::written);
  const std::vector<std::string> library_cells = liberty.cell_names();
  std::map<std::string, KitCell> library;
  for (const std::string& cell : library_cells) library.emplace(cell, liberty.cell(cell));

  // Paths
  const PathSet set = read_path_set(request.paths_file);
  std::vector<PathSpec> chosen;
  if (request.names.empty()) chosen = set.paths;
  for (const std::string& name : request.names) chosen.push_back(set.path(name));

  // Templates, each read once when a chosen path needs it
  std::map<std::string, std::string> templates;
  auto template_of = [&](const std::string& file) -> const std::string& {
    auto found = templates.find(file);
    if (found == templates.end()) found = templates.emplace(file, read_deck_template(file)).first;
    return found->second;
  };
  const std::string run_root = request.build_root + "/run/paths/" + request.kind + "/" + request.corner;
  std::vector<TimedPath> paths;
  std::vector<std::pair<std::vector<double>, std::vector<double>>> settings;
  std::vector<std::string> left_out;
  std::vector<Session> sessions;
  for (const PathSpec& spec : chosen) {
    const VerilogModule module = read_structural_verilog(spec.verilog_path);
    const std::string reason = path_left_out_reason(spec, module, library_cells, pending, request.database_folder);
    if (!reason.empty()) {
      left_out.push_back(reason);
      continue;
    }
    TimedPath path = build_timed_path(spec, module, library);

    // The committed SPEF must be what the writer gives for these wires
    if (!path.wires.empty()) {
      const std::string spef = write_spef(module.name, path.wires, spef_generator_line(request, spec.name));
      if (request.write_spef) {
        write_file(spec.spef_path, spef);
        std::cout << "celltiming paths: wrote " << spec.spef_path << "\n";
      } else {
        check_spef_fixture(spec, spef, request.paths_file);
      }
    }

    // Deck
    PathDeckInputs inputs;
    inputs.path = path;
    inputs.kind = request.kind;
    for (const std::string& cell : path.cells()) {
      const std::string netlist = request.build_root + "/netlists/" + cell + "." + request.kind + ".spice";
      inputs.netlist_paths[cell] = fs::absolute(netlist).string();
      inputs.cell_ports[cell] = read_subckt(netlist, cell).ports;
    }
    inputs.model_lib_path = defaults.kit.model_lib_path();
    inputs.corner = corner.corner;
    inputs.header = liberty.header();
    std::tie(inputs.slews_ns, inputs.loads_pf) = path_settings(path, library);
    inputs.settings = set.transient;

    Session session;
    session.name = "path_" + spec.name;
    session.run_folder = run_root + "/" + spec.name;
    if (spec.launch == PathLaunch::clock) {
      inputs.template_text = template_of(request.clock_deck_template);
      session.deck_text = write_clock_path_deck(inputs, clock_q_pulses());
    } else if (spec.launch == PathLaunch::clear) {
      inputs.template_text = template_of(request.clear_deck_template);
      session.deck_text = write_clear_path_deck(inputs);
    } else {
      inputs.template_text = template_of(request.deck_template);
      session.deck_text = write_path_deck(inputs);
    }
    session.expected_keys = path_ct_keys(path);
    session.expected_lines = inputs.slews_ns.size() * inputs.loads_pf.size();
    sessions.push_back(session);
    settings.push_back({inputs.slews_ns, inputs.loads_pf});
    paths.push_back(path);
  }
  if (request.write_spef) return;
  if (paths.empty()) {
    std::string reasons;
    for (const std::string& reason : left_out) reasons += "\n  " + reason;
    throw Error("no path was run: every path chosen is left out:" + reasons);
  }

  // ngspice, one session a path
  RunOptions run;
  run.simulator_command = defaults.simulator.command;
  run.jobs = request.jobs ? request.jobs : std::max(1u, std::thread::hardware_concurrency());
  Cache cache = checkout_cache(request.build_root, defaults.simulator.command, request.fresh);
  const std::vector<SessionResult> results = run_sessions(sessions, run, &cache);
  std::string failures;
  for (std::size_t index = 0; index < results.size(); ++index)
    if (!results[index].ok) failures += "\n  " + sessions[index].name + ": " + results[index].failure;
  if (!failures.empty()) throw Error("path sessions failed:" + failures);

  // OpenSTA and the comparison
  std::vector<PathResult> compared;
  for (std::size_t index = 0; index < paths.size(); ++index) {
    const TimedPath& path = paths[index];
    const auto& [slews_ns, loads_pf] = settings[index];
    const PathSpiceRecords spice =
        read_path_records(results[index].records, path, slews_ns, loads_pf, sessions[index].run_folder);
    const std::string& script = path.spec.launched_by_flop() ? request.flop_sta_script : request.sta_script;
    const StaArrivals sta = run_sta_arrivals(path, liberty_path, path.spec.spef_path, slews_ns, loads_pf,
                                             sessions[index].run_folder, request.sta_command, script);
    compared.push_back(compare_path(path, library, slews_ns, loads_pf, spice, sta));
    std::cout << fmt::format("celltiming paths: {} {}: ngspice {:.1f} s{}\n", request.kind, path.spec.name,
                             results[index].seconds, results[index].from_cache ? " (cache)" : "");
  }

  // Report
  const std::string report =
      path_report_text(compared, left_out, request.kind, request.corner, run_provenance(command_text(request)));
  write_file(report_root + "/paths.txt", report);
  write_file(report_root + "/paths.csv", path_report_csv(compared, request.kind, request.corner));

  std::vector<PathDelayRow> rows;
  for (const PathResult& result : compared) rows.insert(rows.end(), result.rows.begin(), result.rows.end());
  const PathDelayRow& worst = rows[worst_path_row(rows)];
  std::cout << fmt::format("celltiming paths: {} {}: {} paths, {} delays, worst {:+.2f}% ({} {}); report {}\n",
                           request.kind, request.corner, compared.size(), rows.size(), worst.error_pct(), worst.path,
                           row_launch(worst), report_root + "/paths.txt");
  for (const std::string& reason : left_out) std::cout << "celltiming paths: left out: " << reason << "\n";
  check_path_results(compared);
}

}  // namespace

void add_paths_subcommand(CLI::App& app) {
  auto request = std::make_shared<PathsRequest>();
  CLI::App* paths = app.add_subcommand("paths", "Timed paths: OpenSTA on the written library against ngspice");
  paths->add_option("--kind", request->kind, "Netlist kind (rc, plain)")->required();
  paths->add_option("--corner", request->corner, "Corner of corners.toml")->required();
  paths->add_option("--liberty", request->liberty_path, "Merged Liberty (default build/lib/KIND/CORNER.lib)");
  paths->add_option("--paths", request->paths_file, "Path control file");
  paths->add_option("--path", request->names, "Path to run (repeatable; default every path)");
  paths->add_option("--pending", request->pending_path, "Pending list whose present rows leave cells out");
  paths->add_option("--db", request->database_folder,
                    "Database folder of the kind and corner; a cell with none there was not characterised");
  paths->add_option("--build", request->build_root, "Build folder");
  paths->add_option("--corners", request->corners_file, "Corner set");
  paths->add_option("--deck", request->deck_template, "Path deck template");
  paths->add_option("--clock-deck", request->clock_deck_template, "Deck template of a path launched by a clock");
  paths->add_option("--clear-deck", request->clear_deck_template, "Deck template of a path launched by a clear");
  paths->add_option("--sta-script", request->sta_script, "OpenSTA script of the arrivals");
  paths->add_option("--flop-sta-script", request->flop_sta_script, "OpenSTA script of a path launched by a flop");
  paths->add_option("--sta", request->sta_command, "OpenSTA command");
  paths->add_option("-j,--jobs", request->jobs, "Sessions at once (default one a core)");
  paths->add_flag("--fresh", request->fresh, "Ignore the session cache");
  paths->add_flag("--write-spef", request->write_spef, "Write the SPEF files of the wires and stop");
  paths->add_option("input", request->control_files, "Control files (spec/defaults.toml)")->required();
  paths->callback([request]() { run_paths(*request); });
}

}  // namespace ct
