// Rule table and row template
#pragma once

#include <map>
#include <stdexcept>
#include <string>

#include "bagel/geometry.hpp"

namespace bagel {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class RuleTable {
public:
    static RuleTable load(const std::string& path);
    Coord nm(const std::string& rule) const;  // lengths, in nm

private:
    std::map<std::string, double> values_;
    std::string path_;
};

class RowTemplate {
public:
    static RowTemplate load(const std::string& path);
    Coord get(const std::string& key) const;

private:
    std::map<std::string, Coord> values_;
    std::string path_;
};

struct Tech {
    RuleTable rules;
    RowTemplate row;
    static Tech load(const std::string& root);
};

}  // namespace bagel
