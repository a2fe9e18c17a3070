// ---------------------------------------------------------------------------
// settle.h - settled delay grids written into a control file
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "db/database.h"

namespace ct {

// The commit of a provenance text ("commit: ..."), or "" where it has none
std::string provenance_commit(const std::string& provenance);

// The control file's text with the generated block of the database's kind
// and corner replaced by the database's final grids, or the block appended
// where the file has none. The block is the comment line that names
// `database_label` and the commit, and the [[settled_delay_grid]] lines
// right below it up to the first blank or foreign line. Every other line is
// kept byte for byte. Throws ct::Error where the file holds that block twice.
std::string settled_control_text(const std::string& text, const DatabaseGrids& database,
                                 const std::string& database_label);

// Rewrites `control_path` from the database at `database_path`, which must
// hold no measured miss. The new text is read back by the cell reader before
// it replaces the file. It must name the database's cell, and each of its
// grids of the database's kind and corner must be the database's grid of
// that pair; anything else throws ct::Error and leaves the file as it was.
void settle_control_file(const std::string& database_path, const std::string& control_path);

}  // namespace ct
