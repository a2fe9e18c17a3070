// ---------------------------------------------------------------------------
// input_cap.h - equivalent-capacitor search of every input pin
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "core/types.h"
#include "measure/load_delay.h"
#include "spec/defaults.h"
#include "spice/cache.h"
#include "spice/runner.h"

namespace ct {

// The side state a pin's search holds: the first sensitising state of the
// first group that the pin drives, so the output switches and its Miller
// charge is seen. Throws when the pin drives no arc. On a flop (groups with
// a rising_edge arc) the clock is held low and the data pin at the level
// that stores 0, and the other inputs where the data pin is captured; the
// stored value does not change, so the output does not switch.
ArcState input_cap_state(const std::string& pin, const std::vector<ArcGroup>& groups);

// The charge drawn over the swing, divided by vdd, against the search, each
// edge: a ratio outside [2/3, 3/2] throws, so a factor of 2 in either method
// is caught. The two estimate different things (the whole swing against the
// 50% time), so they are not expected to agree more closely.
constexpr double kChargeRatioLow = 2.0 / 3.0;
constexpr double kChargeRatioHigh = 1.5;
void check_charge_agreement(const PinCapacitanceRecord& search);

// The session of one pin's search on `cell`, in the run folder
// RUN_ROOT/KIND/CORNER/CELL/session_name, with the window and resolution of
// `settings`
Session input_cap_session(const LoadDelayCell& cell, const std::string& pin, const std::vector<ArcGroup>& groups,
                          const std::string& template_text, const InputCapSettings& settings,
                          const std::string& session_name);

// One session per pin, in the order given, run in parallel through the
// cache; every failed session is listed after all finished. The cell's
// netlist, ports, outputs, corner and header come from `cell`; its
// template_path is not used.
std::vector<PinCapacitanceRecord> measure_input_capacitance(const LoadDelayCell& cell,
                                                            const std::vector<std::string>& pins,
                                                            const std::vector<ArcGroup>& groups,
                                                            const std::string& template_path,
                                                            const InputCapSettings& settings, Cache& cache,
                                                            const RunOptions& options);

}  // namespace ct
