// ---------------------------------------------------------------------------
// provenance.h - command, commit and date of a run
// ---------------------------------------------------------------------------
#pragma once

#include <string>

namespace ct {

// "command: ...\ncommit: ...\ndate: ..." for file headers and the database.
// The commit is the checkout's HEAD, marked "+changes" where the work tree
// differs from it.
std::string run_provenance(const std::string& command_line);

}  // namespace ct
