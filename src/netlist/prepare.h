// ---------------------------------------------------------------------------
// prepare.h - plain netlist cut and extracted netlist checks
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "netlist/area.h"
#include "netlist/subckt_reader.h"

namespace ct {

struct NetlistPaths {
  std::string kit_spice;   // libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
  std::string lef;         // libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
  std::string mag;         // libs.ref/sky130_fd_sc_hd/mag/CELL.mag
  std::string netlists_dir = "build/netlists";
};

// Kit files of `cell` under $PDK_ROOT/sky130A; throws ct::Error when
// PDK_ROOT is unset or empty.
NetlistPaths kit_netlist_paths(const std::string& cell);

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
// same transistor count, FIXED_BBOX area equal to the LEF area within
// 1e-6 um2. On success writes NETLISTS/CELL.netlist.json (kind rc) or
// NETLISTS/CELL.KIND.netlist.json; on any failure throws ct::Error and
// leaves no JSON behind.
NetlistCheck prepare_netlist(const std::string& cell, const std::string& kind,
                             const NetlistPaths& paths);

// {cell, kind, ports, devices_plain, devices_rc, resistors_rc,
//  capacitors_rc, area_um2, lef_size_um: [w, h]}
nlohmann::json netlist_json(const NetlistCheck& check);

}  // namespace ct
