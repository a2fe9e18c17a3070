// ---------------------------------------------------------------------------
// signoff_report.cpp - reads the report.json of a signoff run
// ---------------------------------------------------------------------------
#include "report/signoff_report.h"

#include "core/text_file.h"
#include "core/types.h"

namespace ct {

nlohmann::ordered_json read_signoff_report(const std::string& path) {
  nlohmann::ordered_json report;
  try {
    report = nlohmann::ordered_json::parse(read_text_file(path, "signoff report"));
  } catch (const nlohmann::ordered_json::exception& error) {
    throw Error("signoff report " + path + " does not read: " + error.what());
  }
  if (!report.is_object()) throw Error("signoff report " + path + " is no object");
  return report;
}

}  // namespace ct
