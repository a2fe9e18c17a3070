// ---------------------------------------------------------------------------
// measure_command.cpp - the celltiming measure subcommand
// ---------------------------------------------------------------------------
#include "flow/measure_command.h"

#include <iostream>
#include <memory>

#include <fmt/format.h>

#include "deck/load_delay_deck.h"
#include "flow/characterise.h"
#include "measure/input_cap.h"
#include "measure/input_cap_check.h"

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
}

}  // namespace ct
