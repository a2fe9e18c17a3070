// ---------------------------------------------------------------------------
// kit_reader.h - header, grids and tables of a shipped Liberty
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "core/types.h"
#include "liberty/parser.h"

namespace ct {

// One shipped cell: pins, index grids, and the kit's tables for comparison only
struct KitCell {
  std::string name;
  double area_um2 = 0;
  std::vector<PgPin> pg_pins;
  std::vector<PinModel> pins;  // outputs carry the kit's timing groups and tables
  // (output pin, related pin) -> grid of its delay tables
  std::map<std::pair<std::string, std::string>, Grid> grids;
  bool has_ff = false;  // a flop: its ff group below
  FfModel ff;
  // setup_rising, hold_rising, recovery_rising and removal_rising groups of inputs
  std::vector<KitConstraint> constraints;

  const PinModel& pin(const std::string& pin_name) const;
  const Grid& grid(const std::string& output_pin, const std::string& related_pin) const;
  // The timing group of output_pin keyed by related_pin, timing_sense and when
  const TimingGroup& timing(const std::string& output_pin, const std::string& related_pin,
                            TimingSense timing_sense, const std::string& when) const;
  // Throws where no group or more than one matches
  const KitConstraint& constraint(const std::string& pin, const std::string& related_pin,
                                  const std::string& timing_type) const;
};

// Header of a parsed library; source names the file in errors
// The kit's libraries name a driver waveform and a missing one throws; the
// project's own written libraries carry none, so `written` lets it be absent.
enum class LibertyOrigin { kit, written };
LibertyHeader read_kit_header(const LibertyGroup& library, const std::string& source,
                              LibertyOrigin origin = LibertyOrigin::kit);
KitCell read_kit_cell(const LibertyGroup& library, const std::string& cell_name,
                      const std::string& source);

// A shipped Liberty parsed once, read cell by cell
class KitLiberty {
 public:
  explicit KitLiberty(const std::string& path, LibertyOrigin origin = LibertyOrigin::kit);
  const std::string& path() const { return path_; }
  const LibertyHeader& header() const { return header_; }
  std::vector<std::string> cell_names() const;  // file order
  KitCell cell(const std::string& cell_name) const {
    return read_kit_cell(library_, cell_name, path_);
  }

 private:
  std::string path_;
  LibertyGroup library_;
  LibertyHeader header_;
};

// "1ns" -> checked against Liberty's units of that quantity; throws when unknown
void check_liberty_unit(const std::string& attribute, const std::string& unit);

}  // namespace ct
