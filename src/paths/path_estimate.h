// ---------------------------------------------------------------------------
// path_estimate.h - path delay from the written tables alone
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "core/types.h"
#include "liberty/kit_reader.h"
#include "paths/timed_path.h"

namespace ct {

// One stage's lookup: its delay and output transition tables at the slew
// passed on from the stage before and at its load
struct StageLookup {
  std::string instance;
  Edge output_edge = Edge::rise;
  double input_slew_ns = 0;
  double load_pf = 0;      // the next pin's rise_ or fall_capacitance, or the end load (with the end pin's)
  double delay_ns = 0;     // cell_rise or cell_fall
  double output_slew_ns = 0;  // the largest over the pair's groups
};

struct PathEstimate {
  Edge input_edge = Edge::rise;  // the launch edge
  double arrival_ns = 0;
  std::vector<StageLookup> stages;
};

// Sum of the stages' bilinear lookups in the written groups that the case
// levels select. The transition passed on as the next stage's
// input_net_transition is the largest over every group of the stage's pin
// pair, as OpenSTA 3.1.0 takes it: a group that the case levels disable
// still sets the driver's slew there. On a path launched by a flop the
// first lookup is the launching arc's (rising_edge or clear) at the input
// slew, for the flop output's edge, and the last stage also drives the end
// pin's capacitance. A path with a wire, a missing table or a load pin
// without the capacitance of its edge throws ct::Error.
PathEstimate estimate_path(const TimedPath& path, const std::map<std::string, KitCell>& library, Edge launch_edge,
                           double slew_ns, double end_load_pf);

}  // namespace ct
