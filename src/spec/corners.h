// ---------------------------------------------------------------------------
// corners.h - reader of the corner set
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "core/types.h"
#include "spec/defaults.h"

namespace ct {

// Temperature span of the kit's device models
constexpr double model_temperature_min_c = -40.0;
constexpr double model_temperature_max_c = 125.0;

struct CornerSpec {
  Corner corner;              // kit_lib and grid_lib hold resolved .lib paths
  bool extrapolates = false;  // temperature outside the models' span
};

// Read corners.toml ([[corner]] name, process, vdd, temperature, kit_lib,
// grid_from), later files overriding earlier ones. kit_lib "none" gives an
// empty kit_lib; grid_from must name a shipped corner. Throws ct::Error
// (file, key) on a missing or unknown key, a wrong type, a process other than
// tt/ss/ff, vdd <= 0, a repeated name or a shipped Liberty that does not exist.
std::vector<CornerSpec> read_corners(const std::vector<std::string>& paths, const KitSettings& kit);

}  // namespace ct
