// GDSII, LEF and shape-list writers
#pragma once

#include <string>

#include "bagel/geometry.hpp"

namespace bagel {

void write_gds(const CellLayout& cell, const std::string& path);
// command names what made the cell, for the LEF's first line
void write_lef(const CellLayout& cell, const std::string& path, const std::string& command);
void write_shapes(const CellLayout& cell, const std::string& path);

}  // namespace bagel
