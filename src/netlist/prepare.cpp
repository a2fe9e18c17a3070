// ---------------------------------------------------------------------------
// prepare.cpp - plain netlist cut and extracted netlist checks
// ---------------------------------------------------------------------------
#include "netlist/prepare.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <tuple>

#include <fmt/format.h>

#include "core/types.h"

namespace ct {

namespace {

const double area_tolerance_um2 = 1e-6;

std::string joined(const std::vector<std::string>& words) {
  std::string text;
  for (const auto& word : words) text += (text.empty() ? "" : " ") + word;
  return text;
}

void write_file(const std::string& path, const std::string& text) {
  std::ofstream file(path);
  if (!file) throw Error("cannot write " + path);
  file << text;
  if (!file.flush()) throw Error("cannot write " + path);
}

// Rounded to 1e-6 so that 3.22 * 2.72 prints as 8.7584
double rounded_um2(double value) { return std::round(value * 1e6) / 1e6; }

// Transistor comparison
bool same_kind(const Transistor& a, const Transistor& b) {
  return a.model == b.model && a.multiplier == b.multiplier && a.fingers == b.fingers &&
         std::fabs(a.width_um - b.width_um) <= transistor_size_tolerance_um &&
         std::fabs(a.length_um - b.length_um) <= transistor_size_tolerance_um;
}

bool sorted_before(const Transistor& a, const Transistor& b) {
  return std::tie(a.model, a.width_um, a.length_um, a.multiplier, a.fingers) <
         std::tie(b.model, b.width_um, b.length_um, b.multiplier, b.fingers);
}

std::string kind_text(const Transistor& transistor) {
  return fmt::format("{} w={} l={} um m={} nf={}", transistor.model, transistor.width_um,
                     transistor.length_um, transistor.multiplier, transistor.fingers);
}

long count_of_kind(const std::vector<Transistor>& transistors, const Transistor& kind) {
  return std::count_if(transistors.begin(), transistors.end(),
                       [&](const Transistor& other) { return same_kind(other, kind); });
}

// Device and net names differ between the two netlists, so each extracted
// transistor takes any unmatched kit transistor of the same kind. The first
// unmatched one in sorted order names the kind in the message.
void compare_transistors(const std::string& cell, const std::vector<Transistor>& plain,
                         const std::string& plain_path, const std::vector<Transistor>& extracted,
                         const std::string& extracted_path) {
  std::vector<bool> taken(plain.size(), false);
  std::vector<Transistor> unmatched;
  for (const auto& transistor : extracted) {
    std::size_t index = 0;
    while (index < plain.size() && (taken[index] || !same_kind(plain[index], transistor))) ++index;
    if (index < plain.size())
      taken[index] = true;
    else
      unmatched.push_back(transistor);
  }
  for (std::size_t index = 0; index < plain.size(); ++index)
    if (!taken[index]) unmatched.push_back(plain[index]);
  if (unmatched.empty()) return;

  const Transistor first = *std::min_element(unmatched.begin(), unmatched.end(), sorted_before);
  throw Error(fmt::format("{}: transistors differ from the kit's, first {}: {} in {}, {} in the "
                          "kit's netlist {}",
                          cell, kind_text(first), count_of_kind(extracted, first), extracted_path,
                          count_of_kind(plain, first), plain_path));
}

}  // namespace

NetlistPaths kit_netlist_paths(const KitSettings& kit, const std::string& cell) {
  namespace fs = std::filesystem;
  const fs::path library = kit.library_path();
  NetlistPaths paths;
  paths.kit_spice = (library / "spice" / (kit.library + ".spice")).string();
  paths.lef = (library / "lef" / (kit.library + ".lef")).string();
  paths.mag = (library / "mag" / (cell + ".mag")).string();
  return paths;
}

NetlistCheck prepare_netlist(const std::string& cell, const std::string& kind,
                             const NetlistPaths& paths) {
  if (kind != "rc" && kind != "c" && kind != "rc_all")
    throw Error("unknown netlist kind '" + kind + "' (rc, c or rc_all)");
  namespace fs = std::filesystem;
  NetlistCheck check;
  check.cell = cell;
  check.kind = kind;
  const std::string base = paths.netlists_dir + "/" + cell;
  check.plain_path = base + ".plain.spice";
  check.json_path = kind == "rc" ? base + ".netlist.json" : base + "." + kind + ".netlist.json";

  // No stale result
  std::error_code ignored;
  fs::remove(check.json_path, ignored);

  // Plain netlist from the kit
  const Subckt plain = read_subckt(paths.kit_spice, cell);
  fs::create_directories(paths.netlists_dir);
  write_file(check.plain_path,
             "* " + cell + " cut by celltiming from " + paths.kit_spice + "\n" + subckt_text(plain));
  check.plain = count_devices(plain);

  // Extracted netlist
  const std::string extracted_path = base + "." + kind + ".spice";
  if (!fs::exists(extracted_path))
    throw Error("no extracted netlist " + extracted_path + " (run extract/extract.sh " + cell +
                " " + kind + ")");
  const Subckt extracted = read_subckt(extracted_path, cell);
  check.extracted = count_devices(extracted);

  // Port order
  if (extracted.ports != plain.ports)
    throw Error(cell + ": port order of " + extracted_path + " (" + joined(extracted.ports) +
                ") differs from the kit's (" + joined(plain.ports) + ")");
  check.ports = plain.ports;

  // Device count
  if (check.extracted.transistors != check.plain.transistors)
    throw Error(cell + ": " + std::to_string(check.extracted.transistors) + " transistors in " +
                extracted_path + ", " + std::to_string(check.plain.transistors) +
                " in the kit's netlist " + paths.kit_spice);
  if (check.plain.transistors == 0) throw Error(cell + ": the kit's netlist has no transistors");

  // Transistor sizes
  compare_transistors(cell, read_transistors(plain), paths.kit_spice, read_transistors(extracted),
                      extracted_path);

  // Area
  check.mag_size = read_mag_size(paths.mag);
  check.lef_size = read_lef_size(paths.lef, cell);
  const double mag_area_um2 = check.mag_size.area_um2();
  const double lef_area_um2 = check.lef_size.area_um2();
  if (std::fabs(mag_area_um2 - lef_area_um2) > area_tolerance_um2)
    throw Error(cell + ": area from FIXED_BBOX of " + paths.mag + " is " +
                std::to_string(mag_area_um2) + " um2, LEF SIZE gives " +
                std::to_string(lef_area_um2) + " um2");

  write_file(check.json_path, netlist_json(check).dump(2) + "\n");
  return check;
}

nlohmann::json netlist_json(const NetlistCheck& check) {
  nlohmann::json json;
  json["cell"] = check.cell;
  json["kind"] = check.kind;
  json["ports"] = check.ports;
  json["devices_plain"] = check.plain.transistors;
  json["devices_rc"] = check.extracted.transistors;
  json["resistors_rc"] = check.extracted.resistors;
  json["capacitors_rc"] = check.extracted.capacitors;
  json["area_um2"] = rounded_um2(check.mag_size.area_um2());
  json["lef_size_um"] = {check.lef_size.width_um, check.lef_size.height_um};
  return json;
}

}  // namespace ct
