// ---------------------------------------------------------------------------
// measure_command.cpp - the celltiming measure subcommand
// ---------------------------------------------------------------------------
#include "flow/measure_command.h"

#include <filesystem>
#include <iostream>
#include <memory>

#include <fmt/format.h>

#include "deck/load_delay_deck.h"
#include "flow/characterise.h"
#include "measure/constraint.h"
#include "measure/input_cap.h"
#include "measure/input_cap_check.h"
#include "spice/cache.h"

namespace fs = std::filesystem;

namespace ct {

namespace {

struct MeasureRequest {
  CharacteriseOptions cell;
  std::string pin;
  double tolerance_pct = 2.0;
};

// One edge: the cell's 50% time against the capacitor's at the window's ends
void check_edge(const CellSetup& setup, const MeasureRequest& request, const std::string& template_text,
                bool rising, double written_pf) {
  const CapacitorWindow window = capacitor_window(request.pin, rising, written_pf, request.tolerance_pct);
  InputCapSettings settings = setup.control.defaults.input_cap;
  settings.low_ff = window.low_ff;
  settings.high_ff = window.high_ff;
  settings.resolution_ff = settings.high_ff - settings.low_ff;

  const std::string name = fmt::format("measure_input_cap_{}_{}", request.pin, rising ? "rise" : "fall");
  const Session session = input_cap_session(setup.request, request.pin, setup.groups, template_text, settings, name);
  const SessionResult result = run_session(session, setup.run.simulator_command);
  if (!result.ok) throw Error(result.failure);

  const EdgeTimes times = window_edge_times(result.records, request.pin, rising);
  judge_input_cap_edge(request.pin, rising, window, times, request.tolerance_pct, std::cout);
}

// The database is read first: a missing one is the usual mistake, a
// measure run before the cell was characterised
void run_input_cap_check(const MeasureRequest& request) {
  check_tolerance_pct(request.tolerance_pct);
  const std::string database = request.cell.build_root + "/db/" + request.cell.kind + "/" + request.cell.corner + "/" +
                               request.cell.cell + ".json";
  const PinModel pin = written_input_pin(database, request.pin);
  const CellSetup setup = set_up_cell(request.cell);

  const std::string template_text = read_deck_template(request.cell.input_cap_template);
  check_edge(setup, request, template_text, true, pin.rise_capacitance_pf);
  check_edge(setup, request, template_text, false, pin.fall_capacitance_pf);
}

// ---------------------------------------------------------------------------
// setup_hold
// ---------------------------------------------------------------------------
struct SetupHoldRequest {
  CharacteriseOptions cell;
  ConstraintRequest constraint;
  std::string type;  // setup | hold
  std::string edge;  // rise | fall
  double tolerance_pct = 0.5;
  std::string constraint_template = "decks/constraint.sp";
  std::string direct_template = "decks/constraint_direct.sp";
};

double ps(double ns) { return ns * 1000; }

// The direct runs: the reference offset loaded and unloaded, the pushout
// result and one unit below it, and the scan about the pass-fail result
struct DirectPlan {
  std::vector<std::pair<double, double>> runs;
  std::size_t pushout_at = 0;
  std::size_t scan_from = 0;
};

DirectPlan plan_direct_runs(const ConstraintOutcome& outcome, const ConstraintSettings& settings) {
  DirectPlan direct;
  const double reference_ns = outcome.reference->offset_ns;
  direct.runs = {{reference_ns, settings.q_load_pf}, {reference_ns, 0.0}};
  if (outcome.pushout) {
    direct.pushout_at = direct.runs.size();
    direct.runs.push_back({outcome.pushout->passing_offset_ns, settings.q_load_pf});
    direct.runs.push_back({outcome.pushout->passing_offset_ns - outcome.pushout->unit_ns, settings.q_load_pf});
  }
  if (outcome.pass_fail) {
    direct.scan_from = direct.runs.size();
    for (int step = -settings.scan_steps; step <= settings.scan_steps; ++step)
      direct.runs.push_back(
          {outcome.pass_fail->passing_offset_ns + step * outcome.pass_fail->unit_ns, settings.q_load_pf});
  }
  return direct;
}

std::string window_ps(const ConstraintSearch& search) {
  return fmt::format("[{:.1f}, {:.1f}] ps after {} widenings", ps(search.window_low_ns), ps(search.window_high_ns),
                     search.widenings);
}

void run_setup_hold_check(SetupHoldRequest request) {
  check_tolerance_pct(request.tolerance_pct);
  if (request.type != "setup" && request.type != "hold")
    throw Error("--type " + request.type + " is neither setup nor hold");
  if (request.edge != "rise" && request.edge != "fall")
    throw Error("--edge " + request.edge + " is neither rise nor fall");
  ConstraintRequest& constraint = request.constraint;
  constraint.timing_type = request.type + "_rising";
  constraint.data_rises = request.edge == "rise";

  const CellSetup setup = set_up_cell(request.cell);
  const ConstraintSettings& settings = setup.control.defaults.constraint;
  const ConstraintPlan plan = plan_constraint_search(settings);
  Cache cache = checkout_cache(request.cell.build_root, setup.control.defaults.simulator.command, false);
  const std::string prefix = "celltiming measure: " + describe(constraint);

  // Search
  const Session search = constraint_session(setup.request, setup.groups, constraint, settings, plan,
                                            read_deck_template(request.constraint_template),
                                            "measure_" + constraint_session_name(constraint, 0));
  const ConstraintOutcome outcome =
      read_constraint_outcome(constraint, run_sessions({search}, setup.run, &cache).front(), plan, settings);
  if (!outcome.reference) throw Error(prefix + ": " + outcome.failure);
  const ConstraintReference& reference = *outcome.reference;
  std::cout << fmt::format("{}: session {:.1f} s{}, reference CLK to Q {:.2f} ps at {:.1f} ps ({:.2f} ps at {:.1f} "
                           "ps, {} moves of the {:.1f} ps data ramp beyond the high end {:.1f} ps), pushout limit "
                           "{:.2f} ps ({}%)\n",
                           prefix, outcome.seconds, outcome.from_cache ? " (cached)" : "", ps(reference.clk_q_ns),
                           ps(reference.offset_ns), ps(reference.far_clk_q_ns), ps(reference.far_offset_ns),
                           reference.moves, ps(reference.data_ramp_ns), ps(reference.window_high_ns),
                           ps(reference.pushout_limit_ns), settings.pushout_pct);

  // Direct runs
  const DirectPlan direct = plan_direct_runs(outcome, settings);
  ConstraintDeckInputs inputs = constraint_deck_inputs(setup.request, setup.groups, constraint, settings, plan,
                                                       read_deck_template(request.direct_template));
  Session session;
  session.name = "measure_" + constraint_session_name(constraint, 0) + "_direct";
  session.run_folder = (fs::path(setup.request.run_root) / setup.request.netlist_kind / setup.request.corner.name /
                        setup.request.cell / session.name)
                           .string();
  session.deck_text = write_constraint_direct_deck(
      inputs, deck_point(constraint.clock_slew_ns, constraint.data_slew_ns), reference.window_doublings, direct.runs);
  session.expected_keys = {"run", "offset_ns", "load_pf", "captured"};
  session.expected_lines = direct.runs.size();
  const SessionResult direct_result = run_sessions({session}, setup.run, &cache).front();
  if (!direct_result.ok) throw Error(prefix + ": " + direct_result.failure);
  const std::vector<DirectRun> runs = read_direct_runs(direct_result.records, direct.runs);

  // The pushout limit first, since it needs no search to have converged
  const double loaded_ns = pick_pushout_reference(runs, reference.offset_ns, settings.q_load_pf);
  const DirectRun& unloaded = runs[1];
  std::cout << fmt::format("{}: direct CLK to Q at {:.1f} ps: {:.2f} ps with {} pF on {}, {} unloaded\n", prefix,
                           ps(reference.offset_ns), ps(loaded_ns), settings.q_load_pf, setup.groups.front().output_pin,
                           unloaded.clk_q_ns ? fmt::format("{:.2f} ps", ps(*unloaded.clk_q_ns)) : "no capture");
  judge_pushout_limit(reference.pushout_limit_ns, loaded_ns, settings.pushout_pct, request.tolerance_pct, std::cout);
  if (!outcome.failure.empty()) throw Error(prefix + ": " + outcome.failure);

  // Both criteria, then the direct runs at their results
  const ConstraintSearch& pushout = *outcome.pushout;
  const ConstraintSearch& pass_fail = *outcome.pass_fail;
  std::cout << fmt::format("{}: pushout {:.2f} ps (CLK to Q {:.2f} ps, window {}, {} steps), pass-fail {:.2f} ps "
                           "(CLK to Q {:.2f} ps, window {}, {} steps), unit {:.3f} ps\n",
                           prefix, ps(pushout.passing_offset_ns), ps(pushout.clk_q_at_passing_ns), window_ps(pushout),
                           pushout.steps, ps(pass_fail.passing_offset_ns), ps(pass_fail.clk_q_at_passing_ns),
                           window_ps(pass_fail), pass_fail.steps, ps(plan.unit_ns));
  const std::vector<DirectRun> scan(runs.begin() + static_cast<long>(direct.scan_from), runs.end());
  judge_captured_at_result(runs[direct.pushout_at], std::cout);
  judge_captured_at_result(scan[static_cast<std::size_t>(settings.scan_steps)], std::cout);
  judge_pushout_direct(runs[direct.pushout_at], runs[direct.pushout_at + 1], reference.pushout_limit_ns, std::cout);
  judge_pass_fail_scan(scan, pass_fail.passing_offset_ns, pass_fail.unit_ns, std::cout);
}

}  // namespace

void add_measure_subcommand(CLI::App& app) {
  auto request = std::make_shared<MeasureRequest>();
  CLI::App* measure = app.add_subcommand("measure", "Check one written figure against ngspice at one point");
  CLI::App* input_cap = measure->add_subcommand(
      "input_cap", "The pin's own edge on the cell against an ideal capacitor at the written capacitance");
  measure->require_subcommand(1);
  input_cap->add_option("-c,--cell", request->cell.cell, "Cell (full kit name)")->required();
  input_cap->add_option("--corner", request->cell.corner, "Corner of corners.toml")->required();
  input_cap->add_option("--kind", request->cell.kind, "Netlist kind")->required();
  input_cap->add_option("--pin", request->pin, "Input pin")->required();
  input_cap->add_option("--tolerance-pct", request->tolerance_pct, "Window about the written value, percent");
  input_cap->add_option("--build", request->cell.build_root, "Build folder");
  input_cap->add_option("--corners", request->cell.corners_file, "Corner set");
  input_cap->add_option("--input-cap-deck", request->cell.input_cap_template, "Input-capacitance deck template");
  input_cap->add_option("input", request->cell.control_files, "Control files, read in order")->required();
  input_cap->callback([request]() { run_input_cap_check(*request); });

  auto setup_hold_request = std::make_shared<SetupHoldRequest>();
  CLI::App* setup_hold = measure->add_subcommand(
      "setup_hold", "Both searches of one setup or hold point, each checked by direct runs at its result");
  SetupHoldRequest& sh = *setup_hold_request;
  setup_hold->add_option("-c,--cell", sh.cell.cell, "Cell (full kit name)")->required();
  setup_hold->add_option("--pin", sh.constraint.pin, "Constrained pin")->required();
  setup_hold->add_option("--type", sh.type, "setup or hold")->required();
  setup_hold->add_option("--edge", sh.edge, "Data edge: rise or fall")->required();
  setup_hold->add_option("--clock-slew", sh.constraint.clock_slew_ns, "related_pin_transition, ns")->required();
  setup_hold->add_option("--data-slew", sh.constraint.data_slew_ns, "constrained_pin_transition, ns")->required();
  setup_hold->add_option("--corner", sh.cell.corner, "Corner of corners.toml")->required();
  setup_hold->add_option("--kind", sh.cell.kind, "Netlist kind")->required();
  setup_hold->add_option("--tolerance-pct", sh.tolerance_pct, "Pushout limit against the loaded CLK to Q, percent");
  setup_hold->add_option("--build", sh.cell.build_root, "Build folder");
  setup_hold->add_option("--corners", sh.cell.corners_file, "Corner set");
  setup_hold->add_option("--constraint-deck", sh.constraint_template, "Constraint search deck template");
  setup_hold->add_option("--direct-deck", sh.direct_template, "Constraint direct-run deck template");
  setup_hold->add_option("input", sh.cell.control_files, "Control files, read in order")->required();
  setup_hold->callback([setup_hold_request]() { run_setup_hold_check(*setup_hold_request); });
}

}  // namespace ct
