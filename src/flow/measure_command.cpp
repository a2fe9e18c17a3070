// ---------------------------------------------------------------------------
// measure_command.cpp - the celltiming measure subcommand
// ---------------------------------------------------------------------------
#include "flow/measure_command.h"

#include <iostream>
#include <memory>

#include <fmt/format.h>

#include "db/database.h"
#include "deck/load_delay_deck.h"
#include "flow/characterise.h"
#include "measure/input_cap.h"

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
  const char* edge = rising ? "rise" : "fall";
  if (!(written_pf > 0)) throw Error(fmt::format("pin {} has no {}_capacitance in the database", request.pin, edge));
  InputCapSettings settings = setup.control.defaults.input_cap;
  settings.low_ff = 1000 * written_pf * (1 - request.tolerance_pct / 100);
  settings.high_ff = 1000 * written_pf * (1 + request.tolerance_pct / 100);
  settings.resolution_ff = settings.high_ff - settings.low_ff;

  const Session session = input_cap_session(setup.request, request.pin, setup.groups, template_text, settings,
                                            fmt::format("measure_input_cap_{}_{}", request.pin, edge));
  const SessionResult result = run_session(session, setup.run.simulator_command);
  if (!result.ok) throw Error(result.failure);

  // Steps 0 and 1 of this edge: the capacitor at the window's two ends
  std::vector<const CtRecord*> steps;
  for (const CtRecord& record : result.records)
    if ((record.at("edge_rise") != 0) == rising) steps.push_back(&record);
  if (steps.size() != 2) throw Error(fmt::format("{} {}: {} steps where 2 were run", request.pin, edge, steps.size()));
  const double cell_ps = steps[0]->at("t_cell_ps");
  const double low_ps = steps[0]->at("t_cap_ps");
  const double high_ps = steps[1]->at("t_cap_ps");
  const std::string figures = fmt::format(
      "pin {} {}: the cell's 50% time {:.3f} ps, an ideal {:.4f} fF gives {:.3f} ps and {:.4f} fF gives {:.3f} ps",
      request.pin, edge, cell_ps, settings.low_ff, low_ps, settings.high_ff, high_ps);
  std::cout << "celltiming measure: " << figures << "\n";
  if (!(low_ps <= cell_ps && cell_ps <= high_ps))
    throw Error(figures + ", so the written " + edge + "_capacitance does not reproduce the pin's edge within " +
                fmt::format("{}%", request.tolerance_pct));
}

void run_input_cap_check(const MeasureRequest& request) {
  if (!(request.tolerance_pct > 0 && request.tolerance_pct < 50))
    throw Error(fmt::format("--tolerance-pct {} lies outside (0, 50)", request.tolerance_pct));
  const CellSetup setup = set_up_cell(request.cell);
  const std::string database = request.cell.build_root + "/db/" + request.cell.kind + "/" + request.cell.corner + "/" +
                               request.cell.cell + ".json";
  const CellRecord record = read_database(database);
  const PinModel* pin = nullptr;
  for (const auto& model_pin : record.model.pins)
    if (model_pin.name == request.pin && model_pin.direction == "input") pin = &model_pin;
  if (!pin) throw Error(database + " has no input pin " + request.pin);

  const std::string template_text = read_deck_template(request.cell.input_cap_template);
  check_edge(setup, request, template_text, true, pin->rise_capacitance_pf);
  check_edge(setup, request, template_text, false, pin->fall_capacitance_pf);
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
