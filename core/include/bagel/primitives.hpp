// Primitive generators
#pragma once

#include <map>
#include <string>
#include <vector>

#include "bagel/stick.hpp"

namespace bagel {

// Options that a primitive takes, besides the output ones
std::vector<std::string> primitive_options(const std::string& kind);

// Stick diagram of a primitive from its own options (lengths in um) and --name; command gets the full command line
Stick primitive_stick(const std::string& kind, const std::map<std::string, std::string>& options, std::string* command = nullptr);

}  // namespace bagel
