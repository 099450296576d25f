// Stick diagrams
#pragma once

#include <string>
#include <vector>

#include "bagel/geometry.hpp"

namespace bagel {

enum class ColumnKind { Diff, Gate };
enum class Side { P, N, Both };
enum class Region { Top, Bottom, Channel, Over };
enum class WireLayer { Metal1, Poly, Metal2 };

struct Column {
    std::string name;
    ColumnKind kind = ColumnKind::Diff;
    std::string net_p, net_n;
    Coord wp = 0, wn = 0, lp = 0, ln = 0;  // gates only, nm
    int chain = 0;
    int line = 0;
};

struct Terminal {
    int column = -1;
    Side side = Side::Both;
};

struct Wire {
    Region region = Region::Channel;
    std::string net;
    WireLayer layer = WireLayer::Metal1;
    std::vector<Terminal> terminals;
    int span_lo = -1, span_hi = -1;  // explicit extent, column indices
    bool pin = false;
    int line = 0;
};

struct Rail {
    Terminal terminal;
    int line = 0;
};

struct PinSpec {
    std::string name;
    std::string direction;
};

struct Stick {
    std::string path;
    std::string cell;
    std::vector<Column> columns;
    std::vector<Wire> wires;
    std::vector<Rail> rails;
    std::vector<int> straps;  // diffusion columns joined across the channel
    std::vector<PinSpec> pins;
    int sites = 0;  // least width, in sites

    int column_index(const std::string& name) const;
};

// Plain decimal micrometres to nanometres, positive, below 1000 um and on the 5 nm grid
Coord parse_micrometres(const std::string& key, const std::string& text);

Stick parse_stick_file(const std::string& path);
Stick parse_stick_text(const std::string& text, const std::string& path);

}  // namespace bagel
