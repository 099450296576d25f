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

// Reads NAME VALUE rows with a fixed count of further fields; '#' starts a comment line
std::map<std::string, double> read_rows(const std::string& path, const std::string& what, int extra_fields,
                                        const std::string& form) {
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot open " + what);
    std::map<std::string, double> rows;
    std::string line;
    for (int number = 1; std::getline(file, line); ++number) {
        std::istringstream fields(line);
        std::string name, value_text, field;
        if (!(fields >> name) || name[0] == '#') continue;
        int count = 0;
        double value = 0;
        bool good = static_cast<bool>(fields >> value_text) && parse_double(value_text, value);
        while (fields >> field) ++count;
        if (!good || count != extra_fields) throw Error(path + ":" + std::to_string(number) + ": expected '" + form + "'");
        rows[name] = value;
    }
    if (rows.empty()) throw Error(path + ": no rows in the " + what);
    return rows;
}
}  // namespace

RuleTable RuleTable::load(const std::string& path) {
    RuleTable table;
    table.path_ = path;
    table.values_ = read_rows(path, "rule table", 2, "rule value_um layers kind");
    return table;
}

Coord RuleTable::nm(const std::string& rule) const {
    auto found = values_.find(rule);
    if (found == values_.end()) throw Error(path_ + ": rule " + rule + " is missing");
    return static_cast<Coord>(std::llround(found->second * 1000.0));
}

RowTemplate RowTemplate::load(const std::string& path) {
    RowTemplate row;
    row.path_ = path;
    for (auto& [key, value] : read_rows(path, "row template", 0, "key value_nm")) row.values_[key] = static_cast<Coord>(std::llround(value));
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
