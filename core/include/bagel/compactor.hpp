// Stick compactor
#pragma once

#include "bagel/geometry.hpp"
#include "bagel/stick.hpp"
#include "bagel/tech.hpp"

namespace bagel {

// Least-width layout of a stick diagram. Throws Error naming the nets it cannot place.
CellLayout compact(const Stick& stick, const Tech& tech);

// Connectivity and spacing of a finished layout; returns the problems found.
std::vector<std::string> check_layout(const CellLayout& cell, const Tech& tech);

}  // namespace bagel
