// ---------------------------------------------------------------------------
// prepare.h - plain netlist cut and extracted netlist checks
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "netlist/area.h"
#include "netlist/subckt_reader.h"
#include "spec/defaults.h"

namespace ct {

struct NetlistPaths {
  std::string kit_spice;   // LIBRARY/spice/LIBRARY.spice
  std::string lef;         // LIBRARY/lef/LIBRARY.lef
  std::string mag;         // LIBRARY/mag/CELL.mag
  std::string netlists_dir = "build/netlists";
};

// Kit files of `cell` in the library folder of the [kit] table
NetlistPaths kit_netlist_paths(const KitSettings& kit, const std::string& cell);

// Largest difference of W or L between a kit transistor and its extracted
// counterpart, for the rounding of printed sizes
constexpr double transistor_size_tolerance_um = 1e-6;

struct NetlistCheck {
  std::string cell;
  std::string kind;                 // rc | c | rc_all
  std::vector<std::string> ports;
  DeviceCount plain;                // kit's netlist
  DeviceCount extracted;            // CELL.KIND.spice
  CellSize mag_size;                // FIXED_BBOX
  CellSize lef_size;                // LEF SIZE
  std::string plain_path;           // written
  std::string json_path;            // written
};

// Writes NETLISTS/CELL.plain.spice (the kit's subckt), reads
// NETLISTS/CELL.KIND.spice and checks it against the kit: same port order,
// same transistor count, the same transistors by model, w, l, m and nf
// (sizes within transistor_size_tolerance_um), FIXED_BBOX area equal to the
// LEF area within 1e-6 um2. On success writes NETLISTS/CELL.netlist.json (kind rc) or
// NETLISTS/CELL.KIND.netlist.json; on any failure throws ct::Error and
// leaves no JSON behind.
NetlistCheck prepare_netlist(const std::string& cell, const std::string& kind,
                             const NetlistPaths& paths);

// {cell, kind, ports, devices_plain, devices_rc, resistors_rc,
//  capacitors_rc, area_um2, lef_size_um: [w, h]}
nlohmann::json netlist_json(const NetlistCheck& check);

}  // namespace ct
