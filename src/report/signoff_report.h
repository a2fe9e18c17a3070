// ---------------------------------------------------------------------------
// signoff_report.h - reads the report.json of a signoff run
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include <nlohmann/json.hpp>

namespace ct {

// report.json at `path`, its keys in the order signoff wrote them. A missing
// file, text that does not parse, or a report that is no object throws
// ct::Error naming the path.
nlohmann::ordered_json read_signoff_report(const std::string& path);

}  // namespace ct
