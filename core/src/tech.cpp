// Rule table and row template readers
#include "bagel/tech.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

namespace bagel {

namespace {
bool parse_double(const std::string& text, double& value) {
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end && *end == '\0' && !text.empty();
}
}  // namespace

RuleTable RuleTable::load(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot open rule table");
    RuleTable table;
    table.path_ = path;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string rule, value_text, layers, kind;
        if (!(fields >> rule)) continue;
        double value = 0;
        if (!(fields >> value_text >> layers >> kind) || !parse_double(value_text, value))
            throw Error(path + ":" + std::to_string(number) + ": expected 'rule value_um layers kind'");
        table.values_[rule] = value;
    }
    if (table.values_.empty()) throw Error(path + ": no rules");
    return table;
}

Coord RuleTable::nm(const std::string& rule) const {
    auto found = values_.find(rule);
    if (found == values_.end()) throw Error(path_ + ": rule " + rule + " is missing");
    return static_cast<Coord>(std::llround(found->second * 1000.0));
}

double RuleTable::area_um2(const std::string& rule) const {
    auto found = values_.find(rule);
    if (found == values_.end()) throw Error(path_ + ": rule " + rule + " is missing");
    return found->second;
}

RowTemplate RowTemplate::load(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot open row template");
    RowTemplate row;
    row.path_ = path;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string key, value_text, extra;
        double value = 0;
        if (!(fields >> key >> value_text) || !parse_double(value_text, value) || (fields >> extra))
            throw Error(path + ":" + std::to_string(number) + ": expected 'key value_nm'");
        row.values_[key] = static_cast<Coord>(std::llround(value));
    }
    return row;
}

Coord RowTemplate::get(const std::string& key) const {
    auto found = values_.find(key);
    if (found == values_.end()) throw Error(path_ + ": template key " + key + " is missing");
    return found->second;
}

Tech Tech::load(const std::string& root) {
    return Tech{RuleTable::load(root + "/core/rules/sg13g2.rules"),
                RowTemplate::load(root + "/core/template/sg13g2_row.tsv")};
}

}  // namespace bagel
