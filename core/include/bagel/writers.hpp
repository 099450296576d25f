// GDSII, LEF and shape-list writers
#pragma once

#include <string>

#include "bagel/geometry.hpp"

namespace bagel {

void write_gds(const CellLayout& cell, const std::string& path);
void write_lef(const CellLayout& cell, const std::string& path);
void write_shapes(const CellLayout& cell, const std::string& path);

}  // namespace bagel
