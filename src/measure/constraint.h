// ---------------------------------------------------------------------------
// constraint.h - setup and hold searches of flop data pins
// ---------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "deck/constraint_deck.h"
#include "measure/constraint_check.h"
#include "measure/constraint_search.h"
#include "measure/load_delay.h"
#include "spec/defaults.h"
#include "spice/cache.h"
#include "spice/runner.h"

namespace ct {

// One constrained pin, type and data edge at one slew pair
struct ConstraintRequest {
  std::string pin;
  std::string timing_type;  // setup_rising | hold_rising
  bool data_rises = true;   // rise_constraint
  double clock_slew_ns = 0;
  double data_slew_ns = 0;
};

// "setup_rising D rise_constraint at (0.01, 0.01) ns"
std::string describe(const ConstraintRequest& request);

// The flop's rising_edge state whose data pin is `pin`; its side levels hold
// the other inputs where that pin is captured. Throws where no such state is.
ArcState constraint_state(const std::vector<ArcGroup>& groups, const std::string& pin);

// Deck inputs of one request on `cell`
ConstraintDeckInputs constraint_deck_inputs(const LoadDelayCell& cell, const std::vector<ArcGroup>& groups,
                                            const ConstraintRequest& request, const ConstraintSettings& settings,
                                            const ConstraintPlan& plan, const std::string& template_text);

// Both searches of one request in one session, in the run folder
// RUN_ROOT/KIND/CORNER/CELL/session_name
Session constraint_session(const LoadDelayCell& cell, const std::vector<ArcGroup>& groups,
                           const ConstraintRequest& request, const ConstraintSettings& settings,
                           const ConstraintPlan& plan, const std::string& template_text,
                           const std::string& session_name);

// What one session gave. The reference is read first, so that a search that
// failed (its window did not straddle, say) still leaves the pushout limit
// to judge; a failed search keeps its reason and no value.
struct ConstraintOutcome {
  ConstraintRequest request;
  std::optional<ConstraintReference> reference;
  std::optional<ConstraintSearch> pushout;
  std::optional<ConstraintSearch> pass_fail;
  std::string failure;  // every reason, empty when all three were read
  double seconds = 0;
  bool from_cache = false;
};
ConstraintOutcome read_constraint_outcome(const ConstraintRequest& request, const SessionResult& result,
                                          const ConstraintPlan& plan, const ConstraintSettings& settings);

// Session name of a request: constraint_D_setup_rising_rise_0
std::string constraint_session_name(const ConstraintRequest& request, std::size_t index);

// One session per request, run in parallel through the cache. Throws
// ct::Error listing every failed session or search after all finished.
std::vector<ConstraintOutcome> measure_constraints(const LoadDelayCell& cell, const std::vector<ArcGroup>& groups,
                                                   const std::vector<ConstraintRequest>& requests,
                                                   const ConstraintSettings& settings,
                                                   const std::string& template_path, Cache& cache,
                                                   const RunOptions& options);

}  // namespace ct
