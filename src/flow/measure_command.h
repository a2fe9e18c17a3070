// ---------------------------------------------------------------------------
// measure_command.h - the celltiming measure subcommand
// ---------------------------------------------------------------------------
#pragma once

#include <CLI/CLI.hpp>

namespace ct {

// celltiming measure input_cap -c CELL --corner C --kind K --pin P
//                    [--tolerance-pct 2] [--build build] CONTROL_FILES...
// Runs the pin's own edge once with the cell attached and once on an ideal
// capacitor at the written rise_capacitance (fall_capacitance) less and
// more the tolerance, and fails unless the cell's 50% time lies between the
// two. Failures throw ct::Error out of app.parse().
void add_measure_subcommand(CLI::App& app);

}  // namespace ct
