// Primitive generators
#pragma once

#include <map>
#include <string>

#include "bagel/stick.hpp"

namespace bagel {

// Stick diagram of a primitive, from its command-line options (values in um)
Stick primitive_stick(const std::string& kind, const std::map<std::string, std::string>& options);

}  // namespace bagel
