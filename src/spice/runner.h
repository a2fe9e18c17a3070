// ---------------------------------------------------------------------------
// runner.h - runs sessions in parallel, through the cache
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "spice/cache.h"
#include "spice/session.h"

namespace ct {

struct RunOptions {
  std::string simulator_command;  // [simulator] command
  unsigned jobs = 0;              // at most this many at once; 0: hardware threads
};

// Results in the order of sessions. A failed session does not stop the
// others. With a cache, a hit is parsed from the stored CT lines and a miss
// is stored only after its output parsed cleanly and passed the session's
// check_records.
std::vector<SessionResult> run_sessions(const std::vector<Session>& sessions, const RunOptions& options,
                                        Cache* cache);

}  // namespace ct
