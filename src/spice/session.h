// ---------------------------------------------------------------------------
// session.h - one ngspice run in its own folder
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "spice/ct_parser.h"

namespace ct {

// The .spiceinit of every session: HSPICE-compatible parsing (the kit's
// models need it), no model check, one thread per simulator.
extern const char* const session_spiceinit;

// One deck run by "<simulator> -b deck.sp" in run_folder, which receives
// deck.sp, .spiceinit, ngspice.log and session_seconds (the wall seconds)
struct Session {
  std::string name;
  std::string run_folder;
  std::string deck_text;
  std::vector<std::string> expected_keys;  // every CT line has these
  std::size_t expected_lines = 0;          // CT lines expected
  // Throws ct::Error where the records do not answer what the deck asked
  // (a point off the requested grid, say); empty: no such check
  std::function<void(const std::vector<CtRecord>&)> check_records;
};

struct SessionResult {
  bool ok = false;
  bool from_cache = false;
  std::string failure;   // reason, with the log path
  std::string log_path;
  std::string key;       // cache key, when a cache was used
  std::string ct_text;   // the CT lines as printed
  std::vector<CtRecord> records;
  double seconds = 0;
};

// Run one session; never throws: a non-zero exit, an error line in the
// output (see output_error_line), an unparsable or missing CT line all give
// ok = false with the reason.
SessionResult run_session(const Session& session, const std::string& simulator_command);

// First line of simulator output that reports an error or a failed measure
// ("Error", "failed", "out of interval", "no such", "not available",
// "timestep too small", "singular"); empty when there is none. The echoed
// title line ("Circuit: ...") is not read.
std::string output_error_line(const std::string& output);

}  // namespace ct
