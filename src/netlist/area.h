// ---------------------------------------------------------------------------
// area.h - cell size from the .mag and the LEF
// ---------------------------------------------------------------------------
#pragma once

#include <string>

namespace ct {

struct CellSize {
  double width_um = 0;
  double height_um = 0;
  double area_um2() const { return width_um * height_um; }
};

// FIXED_BBOX of a Magic layout, scaled by its tech's lambda and magscale.
// Throws ct::Error on a missing file, an unknown tech, a missing or garbled
// FIXED_BBOX, or a file cut before "<< end >>".
CellSize read_mag_size(const std::string& mag_path);
CellSize parse_mag_size(const std::string& text, const std::string& source);

// SIZE W BY H of MACRO `cell` in a LEF file. Throws ct::Error on a missing
// file or MACRO, a missing or garbled SIZE, or a MACRO without its END.
CellSize read_lef_size(const std::string& lef_path, const std::string& cell);
CellSize parse_lef_size(const std::string& text, const std::string& cell, const std::string& source);

}  // namespace ct
