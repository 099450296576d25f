// Stick diagram reader
#include "bagel/stick.hpp"

#include <algorithm>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "bagel/tech.hpp"

namespace bagel {

Coord parse_micrometres(const std::string& key, const std::string& text) {
    const std::string allowed = " (a positive length in um below 1000, such as 0.5)";
    size_t point = text.find('.');
    std::string whole = text.substr(0, point);
    std::string fraction = point == std::string::npos ? "" : text.substr(point + 1);
    auto digits = [](const std::string& part) { return part.find_first_not_of("0123456789") == std::string::npos; };
    if (!digits(whole) || !digits(fraction) || whole.size() + fraction.size() == 0)
        throw Error("bad value for " + key + ": '" + text + "'" + allowed);

    // sum in whole nanometres, so no rounding can put a value on the grid
    whole.erase(0, std::min(whole.find_first_not_of('0'), whole.size()));
    if (whole.size() > 3) throw Error("bad value for " + key + ": '" + text + "'" + allowed);
    Coord nm = whole.empty() ? 0 : std::stoll(whole) * 1000;
    std::string thousandths = (fraction + "000").substr(0, 3);
    nm += std::stoll(thousandths);
    bool finer = fraction.size() > 3 && fraction.find_first_not_of('0', 3) != std::string::npos;
    if (nm == 0 && !finer) throw Error("bad value for " + key + ": '" + text + "'" + allowed);
    if (finer || nm % 5) throw Error(key + " is off the 5 nm grid: " + text);
    return nm;
}

int Stick::column_index(const std::string& name) const {
    for (size_t i = 0; i < columns.size(); ++i)
        if (columns[i].name == name) return static_cast<int>(i);
    return -1;
}

namespace {

struct Reader {
    const std::string& path;
    int line = 0;

    [[noreturn]] void fail(const std::string& message) const {
        throw Error(path + ":" + std::to_string(line) + ": " + message);
    }

    Coord micrometres(const std::string& key, const std::string& text) const {
        try {
            return parse_micrometres(key, text);
        } catch (const Error& error) {
            fail(error.what());
        }
    }
};

std::map<std::string, std::string> split_options(const std::vector<std::string>& words, size_t first,
                                                 const Reader& reader, std::vector<std::string>* rest) {
    std::map<std::string, std::string> options;
    for (size_t i = first; i < words.size(); ++i) {
        auto equal = words[i].find('=');
        if (equal == std::string::npos) {
            if (!rest) reader.fail("expected key=value, got '" + words[i] + "'");
            rest->push_back(words[i]);
            continue;
        }
        std::string key = words[i].substr(0, equal);
        if (options.count(key)) reader.fail("repeated option " + key);
        options[key] = words[i].substr(equal + 1);
    }
    return options;
}

Terminal parse_terminal(const Stick& stick, const std::string& word, const Reader& reader) {
    Terminal terminal;
    std::string name = word;
    auto dot = word.find('.');
    if (dot != std::string::npos) {
        name = word.substr(0, dot);
        std::string side = word.substr(dot + 1);
        if (side == "p") terminal.side = Side::P;
        else if (side == "n") terminal.side = Side::N;
        else reader.fail("terminal side must be p or n: '" + word + "'");
    }
    terminal.column = stick.column_index(name);
    if (terminal.column < 0) reader.fail("unknown column '" + name + "'");
    return terminal;
}

std::string terminal_net(const Stick& stick, const Terminal& terminal, const Reader& reader) {
    const Column& column = stick.columns[terminal.column];
    if (terminal.side == Side::P) return column.net_p;
    if (terminal.side == Side::N) return column.net_n;
    if (column.net_p != column.net_n)
        reader.fail("column " + column.name + " has nets " + column.net_p + " and " + column.net_n + ": name a side");
    return column.net_p;
}

}  // namespace

Stick parse_stick_text(const std::string& text, const std::string& path) {
    Stick stick;
    stick.path = path;
    Reader reader{path};
    std::istringstream input(text);
    std::string raw;
    int chain = 0;
    bool chain_open = false;

    while (std::getline(input, raw)) {
        ++reader.line;
        auto hash = raw.find('#');
        if (hash != std::string::npos) raw.erase(hash);
        std::istringstream fields(raw);
        std::vector<std::string> words;
        for (std::string word; fields >> word;) words.push_back(word);
        if (words.empty()) continue;
        const std::string& keyword = words[0];

        if (keyword == "cell") {
            if (words.size() != 2) reader.fail("expected 'cell NAME'");
            stick.cell = words[1];
        } else if (keyword == "diff" || keyword == "gate") {
            if (words.size() < 2) reader.fail("expected a column name");
            if (stick.column_index(words[1]) >= 0) reader.fail("repeated column " + words[1]);
            Column column;
            column.name = words[1];
            column.kind = keyword == "diff" ? ColumnKind::Diff : ColumnKind::Gate;
            column.line = reader.line;
            auto options = split_options(words, 2, reader, nullptr);
            for (auto& [key, value] : options) {
                if (key == "p") column.net_p = value;
                else if (key == "n") column.net_n = value;
                else if (key == "net") column.net_p = column.net_n = value;
                else if (column.kind == ColumnKind::Gate && key == "wp") column.wp = reader.micrometres(key, value);
                else if (column.kind == ColumnKind::Gate && key == "wn") column.wn = reader.micrometres(key, value);
                else if (column.kind == ColumnKind::Gate && key == "l") column.lp = column.ln = reader.micrometres(key, value);
                else if (column.kind == ColumnKind::Gate && key == "lp") column.lp = reader.micrometres(key, value);
                else if (column.kind == ColumnKind::Gate && key == "ln") column.ln = reader.micrometres(key, value);
                else reader.fail("unknown option " + key + " for " + keyword);
            }
            if (column.net_p.empty() || column.net_n.empty()) reader.fail("column " + column.name + " needs p= and n= (or net=)");
            if (column.kind == ColumnKind::Gate && (!column.wp || !column.wn || !column.lp || !column.ln))
                reader.fail("gate " + column.name + " needs wp=, wn= and l=");
            bool is_gate = column.kind == ColumnKind::Gate;
            bool last_gate = chain_open && stick.columns.back().kind == ColumnKind::Gate;
            if (!chain_open && is_gate) reader.fail("a chain must start with a diff column");
            if (chain_open && is_gate == last_gate) reader.fail("diff and gate columns must alternate within a chain");
            column.chain = chain;
            chain_open = true;
            stick.columns.push_back(column);
        } else if (keyword == "break") {
            if (!chain_open || stick.columns.back().kind != ColumnKind::Diff) reader.fail("a chain must end with a diff column");
            chain_open = false;
            ++chain;
        } else if (keyword == "rail") {
            if (words.size() != 2) reader.fail("expected 'rail COLUMN.p|n'");
            Rail rail{parse_terminal(stick, words[1], reader), reader.line};
            if (rail.terminal.side == Side::Both || stick.columns[rail.terminal.column].kind != ColumnKind::Diff)
                reader.fail("a rail joins one side of a diff column");
            std::string net = terminal_net(stick, rail.terminal, reader);
            if (net != (rail.terminal.side == Side::P ? "VDD" : "VSS")) reader.fail("rail on a column side whose net is " + net);
            stick.rails.push_back(rail);
        } else if (keyword == "strap") {
            if (words.size() != 2) reader.fail("expected 'strap COLUMN'");
            int column = stick.column_index(words[1]);
            if (column < 0) reader.fail("unknown column '" + words[1] + "'");
            const Column& strapped = stick.columns[column];
            if (strapped.kind != ColumnKind::Diff || strapped.net_p != strapped.net_n)
                reader.fail("a strap joins a diff column whose two sides share a net");
            stick.straps.push_back(column);
        } else if (keyword == "wire") {
            if (words.size() < 5) reader.fail("expected 'wire top|bottom|channel|over NET m1|poly|m2 TERMINAL...'");
            Wire wire;
            wire.line = reader.line;
            if (words[1] == "top") wire.region = Region::Top;
            else if (words[1] == "bottom") wire.region = Region::Bottom;
            else if (words[1] == "channel") wire.region = Region::Channel;
            else if (words[1] == "over") wire.region = Region::Over;
            else reader.fail("region must be top, bottom, channel or over: '" + words[1] + "'");
            wire.net = words[2];
            if (words[3] == "m1") wire.layer = WireLayer::Metal1;
            else if (words[3] == "poly") wire.layer = WireLayer::Poly;
            else if (words[3] == "m2") wire.layer = WireLayer::Metal2;
            else reader.fail("wire layer must be m1, poly or m2: '" + words[3] + "'");
            if ((wire.region == Region::Over) != (wire.layer == WireLayer::Metal2))
                reader.fail("Metal2 runs over the rows, and only Metal2 does");
            std::vector<std::string> rest;
            auto options = split_options(words, 4, reader, &rest);
            for (auto& word : rest) {
                if (word == "pin") { wire.pin = true; continue; }
                Terminal terminal = parse_terminal(stick, word, reader);
                std::string net = terminal_net(stick, terminal, reader);
                if (net != wire.net) reader.fail("terminal " + word + " is on net " + net + ", not " + wire.net);
                wire.terminals.push_back(terminal);
            }
            for (auto& [key, value] : options) {
                if (key != "span") reader.fail("unknown wire option " + key);
                auto dots = value.find("..");
                if (dots == std::string::npos) reader.fail("span must be FROM..TO");
                wire.span_lo = stick.column_index(value.substr(0, dots));
                wire.span_hi = stick.column_index(value.substr(dots + 2));
                if (wire.span_lo < 0 || wire.span_hi < 0 || wire.span_lo > wire.span_hi) reader.fail("bad span " + value);
            }
            if (wire.terminals.empty()) reader.fail("a wire needs a terminal");
            if (wire.terminals.size() < 2 && wire.span_lo < 0) reader.fail("a wire with one terminal needs span=");
            if (wire.pin && wire.layer != WireLayer::Metal1) reader.fail("a pin must be Metal1");

            // Metal2 lands on diffusion contacts: one row's side of several columns, or both sides of one column
            if (wire.region == Region::Over) {
                if (wire.span_lo >= 0) reader.fail("a Metal2 wire takes no span");
                std::set<int> columns;
                std::set<Side> sides;
                for (auto& terminal : wire.terminals) {
                    if (stick.columns[terminal.column].kind != ColumnKind::Diff || terminal.side == Side::Both)
                        reader.fail("a Metal2 wire lands on one side of a diff column (COLUMN.p or COLUMN.n)");
                    columns.insert(terminal.column);
                    sides.insert(terminal.side);
                }
                bool along = sides.size() == 1 && columns.size() == wire.terminals.size() && columns.size() > 1;
                bool across = sides.size() == 2 && columns.size() == 1 && wire.terminals.size() == 2;
                if (!along && !across)
                    reader.fail("a Metal2 wire joins one side of two or more columns, or the two sides of one column");
            }
            stick.wires.push_back(wire);
        } else if (keyword == "sites") {
            if (words.size() != 2 || words[1].find_first_not_of("0123456789") != std::string::npos || words[1].size() > 3)
                reader.fail("expected 'sites N'");
            stick.sites = std::stoi(words[1]);
            if (stick.sites < 1) reader.fail("sites must be at least 1");
        } else if (keyword == "pin") {
            if (words.size() != 3) reader.fail("expected 'pin NAME input|output'");
            std::string direction = words[2] == "input" ? "INPUT" : words[2] == "output" ? "OUTPUT" : "";
            if (direction.empty()) reader.fail("pin direction must be input or output");
            stick.pins.push_back({words[1], direction});
        } else {
            reader.fail("unknown keyword '" + keyword + "'");
        }
    }

    if (stick.cell.empty()) throw Error(path + ": no 'cell' line");
    if (stick.columns.empty() && !stick.sites) throw Error(path + ": no columns");
    if (!stick.columns.empty() && stick.columns.back().kind != ColumnKind::Diff)
        throw Error(path + ": the last chain must end with a diff column");
    for (auto& pin : stick.pins) {
        bool drawn = false;
        for (auto& wire : stick.wires) drawn = drawn || (wire.pin && wire.net == pin.name);
        if (!drawn) throw Error(path + ": pin " + pin.name + " has no wire marked pin");
    }
    return stick;
}

Stick parse_stick_file(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot open stick file");
    std::stringstream buffer;
    buffer << file.rdbuf();
    return parse_stick_text(buffer.str(), path);
}

}  // namespace bagel
