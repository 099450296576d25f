// Stick compactor
#include "bagel/compactor.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <cmath>
#include <functional>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

namespace bagel {

namespace {

// Shape before x placement: x0 = X[left] + dx0, x1 = X[right] + dx1
struct Piece {
    Layer layer;
    std::string net;
    int left, right;
    Coord dx0, dx1;
    Coord y0, y1;
    bool poly_contact = false;
    int chain = -1;
};

// Vertical run in the channel at one column
struct Vertical {
    std::string net;
    bool metal;      // Metal1 at a diff column, else GatPoly at a gate column
    int from;        // +1 from the PMOS row, -1 from the NMOS row, 0 across
    int wire = -1;   // wire it reaches
};

struct Level {
    std::vector<int> wires;
    Coord y = 0;
};

struct LevelShape {
    bool metal;
    std::string net;
    Coord below, above;  // extent from the wire's centre line
    bool contact;
};

struct Extent {
    Coord below, above;
};

class Compactor {
public:
    Compactor(const Stick& stick, const Tech& tech) : stick_(stick), tech_(tech), rules_(tech.rules), grid_(tech.rules.nm("grid")) {}
    CellLayout run();

private:
    const Stick& stick_;
    const Tech& tech_;
    const RuleTable& rules_;
    std::vector<Wire> wires_;
    std::vector<int> level_of_;
    std::vector<Level> levels_;
    std::vector<Coord> wire_y_;
    std::vector<Piece> pieces_;

    // fixed rows
    Coord height_ = 0, rail_half_ = 0, bottom_track_ = 0, top_track_ = 0, nrow_y0_ = 0, prow_y1_ = 0;
    std::vector<Coord> chain_n0_, chain_p1_;  // row edges next to the rails, per chain
    Coord grid_ = 0;
    std::vector<Coord> chain_wn_, chain_wp_;

    [[noreturn]] void fail(const std::string& message) const { throw Error(stick_.path + ": " + message); }
    const Column& column(int index) const { return stick_.columns[index]; }
    bool is_gate(int index) const { return column(index).kind == ColumnKind::Gate; }
    bool is_cut(int index) const { return is_gate(index) && column(index).net_p != column(index).net_n; }
    Coord nrow_y0(int index) const { return chain_n0_[column(index).chain]; }
    Coord prow_y1(int index) const { return chain_p1_[column(index).chain]; }
    Coord nrow_y1(int index) const { return nrow_y0(index) + chain_wn_[column(index).chain]; }
    Coord prow_y0(int index) const { return prow_y1(index) - chain_wp_[column(index).chain]; }
    bool strapped(int index) const {
        return std::find(stick_.straps.begin(), stick_.straps.end(), index) != stick_.straps.end();
    }

    void setup_rows();
    void expand_wires();
    std::map<int, std::vector<Vertical>> verticals() const;
    void assign_levels();
    void place_levels(int reach);
    std::vector<std::vector<LevelShape>> wire_shapes(int wire) const;
    std::vector<std::pair<Coord, Coord>> contact_stack(int index, Side side) const;
    Coord via_y(int index, Side side) const;
    bool contacted(int index, Side side) const;
    std::pair<Coord, Coord> strip(int index, Side side) const;
    void build_pieces();
    CellLayout place();
    int span_lo(const Wire& wire) const;
    int span_hi(const Wire& wire) const;
    bool attaches(const Wire& wire, int index, Side side) const;
    Coord wire_y(int wire) const;
    Extent wire_extent(const Wire& wire) const;
};

Extent Compactor::wire_extent(const Wire& wire) const {
    // pin bars are as tall as an upright Via1 pad (V1.c1 ends above and below), so a via fits
    // anywhere along the bar with only V1.c at its sides
    if (wire.layer == WireLayer::Metal1 && wire.pin) {
        Coord half = std::max(rules_.nm("M1.a"), rules_.nm("V1.a") + 2 * rules_.nm("V1.c1")) / 2;
        return {half, half};
    }
    if (wire.layer == WireLayer::Metal1) return {rules_.nm("M1.a") / 2, rules_.nm("M1.a") / 2};

    // fill a short jog to a pad on the side its gate comes from, to leave no poly notch there
    Coord poly_half = rules_.nm("Gat.a") / 2, pad_half = rules_.nm("Cnt.a") / 2 + rules_.nm("Cnt.d");
    Extent extent{poly_half, poly_half};
    bool landing = false;
    for (auto& terminal : wire.terminals) landing = landing || !is_gate(terminal.column);
    if (!landing || span_hi(wire) - span_lo(wire) != 1) return extent;
    for (auto& terminal : wire.terminals) {
        if (!is_gate(terminal.column)) continue;
        bool from_top = terminal.side == Side::P || !is_cut(terminal.column);
        bool from_bottom = terminal.side == Side::N || !is_cut(terminal.column);
        if (from_top) extent.above = pad_half;
        if (from_bottom) extent.below = pad_half;
    }
    return extent;
}

int Compactor::span_lo(const Wire& wire) const {
    int lo = wire.span_lo >= 0 ? wire.span_lo : 1 << 30;
    for (auto& terminal : wire.terminals) lo = std::min(lo, terminal.column);
    return lo;
}

int Compactor::span_hi(const Wire& wire) const {
    int hi = wire.span_hi;
    for (auto& terminal : wire.terminals) hi = std::max(hi, terminal.column);
    return hi;
}

bool Compactor::attaches(const Wire& wire, int index, Side side) const {
    for (auto& terminal : wire.terminals)
        if (terminal.column == index && (terminal.side == side || terminal.side == Side::Both)) return true;
    return false;
}

Coord Compactor::wire_y(int wire) const {
    switch (wires_[wire].region) {
        case Region::Top: return top_track_;
        case Region::Bottom: return bottom_track_;
        default: return wire_y_[wire];
    }
}

void Compactor::setup_rows() {
    const auto& row = tech_.row;
    height_ = row.get("height");
    rail_half_ = row.get("rail_width") / 2;
    Coord contact_half = rules_.nm("Cnt.a") / 2;
    Coord pad_half = contact_half + rules_.nm("Cnt.d");

    // outer tracks between the rails and the device rows
    // M1.e: the outer tracks run beside the wide rails for more than 1 um
    bottom_track_ = rail_half_ + rules_.nm("M1.e") + rules_.nm("M1.a") / 2;
    top_track_ = height_ - bottom_track_;
    nrow_y0_ = std::max(bottom_track_ + contact_half + rules_.nm("Cnt.e"), bottom_track_ + pad_half + rules_.nm("Gat.d"));
    prow_y1_ = height_ - nrow_y0_;

    // widths of each chain, from its gates
    int chains = stick_.columns.back().chain + 1;
    chain_wn_.assign(chains, 0);
    chain_wp_.assign(chains, 0);
    for (auto& col : stick_.columns) {
        if (col.kind != ColumnKind::Gate) continue;
        for (auto [width, widths, row_name] : {std::tuple{col.wn, &chain_wn_, "wn"}, std::tuple{col.wp, &chain_wp_, "wp"}}) {
            Coord& chain_width = (*widths)[col.chain];
            if (chain_width && chain_width != width)
                fail("gate " + col.name + ": every gate of a chain needs the same " + row_name);
            chain_width = width;
        }
    }
    // narrow rows: move a chain's rows in until its contact strips clear the outer tracks
    chain_n0_.assign(chains, nrow_y0_);
    chain_p1_.assign(chains, prow_y1_);
    for (int chain = 0; chain < chains; ++chain) {
        auto least = [&](Coord width, bool top) {
            Coord size = rules_.nm("Cnt.a"), space = rules_.nm("Cnt.b");
            Coord count = std::max<Coord>(1, (width - 2 * rules_.nm("Cnt.c") + space) / (size + space));
            Coord stack = count * size + (count - 1) * space;
            Coord below = snap_down((width - stack) / 2, grid_);
            Coord outer = top ? width - stack - below : below;
            return bottom_track_ + rules_.nm("M1.a") / 2 + rules_.nm("M1.b") + rules_.nm("M1.c1") - outer;
        };
        chain_n0_[chain] = std::max(nrow_y0_, least(chain_wn_[chain], false));
        chain_p1_[chain] = std::min(prow_y1_, height_ - least(chain_wp_[chain], true));
    }

    Coord nwell = row.get("nwell_y0");
    Coord least = 2 * rules_.nm("Cnt.c") + rules_.nm("Cnt.a");
    for (int chain = 0; chain < chains; ++chain) {
        if (!chain_wn_[chain] || !chain_wp_[chain]) fail("chain " + std::to_string(chain) + " has no gate");
        if (chain_wn_[chain] < least || chain_wp_[chain] < least)
            fail("chain " + std::to_string(chain) + ": widths under " + std::to_string(least) + " nm leave no room for a contact");
        if (chain_n0_[chain] + chain_wn_[chain] > nwell - rules_.nm("NW.d"))
            fail("chain " + std::to_string(chain) + ": wn reaches within NW.d of the NWell");
        if (chain_p1_[chain] - chain_wp_[chain] < nwell + rules_.nm("NW.c"))
            fail("chain " + std::to_string(chain) + ": wp reaches outside NW.c of the NWell");
    }
}

// Split channel wires into two-terminal doglegs only where the vertical constraints form a cycle
void Compactor::expand_wires() {
    wires_ = stick_.wires;
    for (auto& wire : wires_)
        if (wire.pin && wire.region != Region::Channel) fail("pin " + wire.net + ": pin bars go in the channel");
    for (int attempt = 0; attempt < 2; ++attempt) {
        try {
            assign_levels();
            return;
        } catch (const Error&) {
            if (attempt) throw;
        }
        std::vector<Wire> split;
        for (auto& wire : wires_) {
            if (wire.region != Region::Channel || wire.pin || wire.terminals.size() < 3) {
                split.push_back(wire);
                continue;
            }
            auto terminals = wire.terminals;
            std::sort(terminals.begin(), terminals.end(), [](auto& a, auto& b) { return a.column < b.column; });
            for (size_t i = 0; i + 1 < terminals.size(); ++i) {
                Wire piece = wire;
                piece.terminals = {terminals[i], terminals[i + 1]};
                piece.span_lo = piece.span_hi = -1;
                split.push_back(piece);
            }
        }
        wires_ = split;
    }
}

std::map<int, std::vector<Vertical>> Compactor::verticals() const {
    std::map<int, std::vector<Vertical>> found;
    for (size_t index = 0; index < stick_.columns.size(); ++index) {
        int c = static_cast<int>(index);
        const Column& col = column(c);
        bool gate = col.kind == ColumnKind::Gate;
        if (gate && !is_cut(c)) {
            found[c].push_back({col.net_p, false, 0, -1});
            continue;
        }
        if (!gate && strapped(c)) {
            found[c].push_back({col.net_p, true, 0, -1});
            continue;
        }
        for (size_t w = 0; w < wires_.size(); ++w) {
            const Wire& wire = wires_[w];
            if (wire.region != Region::Channel) continue;
            if (attaches(wire, c, Side::P)) found[c].push_back({col.net_p, !gate, +1, static_cast<int>(w)});
            if (attaches(wire, c, Side::N)) found[c].push_back({col.net_n, !gate, -1, static_cast<int>(w)});
        }
    }
    return found;
}

// Constrained left-edge assignment of channel wires to levels
void Compactor::assign_levels() {
    int count = static_cast<int>(wires_.size());
    std::vector<std::set<int>> below(count);  // below[w]: wires that must lie under w
    auto columns = verticals();

    for (int u = 0; u < count; ++u) {
        const Wire& wire = wires_[u];
        if (wire.region != Region::Channel) continue;
        bool metal = wire.layer == WireLayer::Metal1;
        for (int c = span_lo(wire); c <= span_hi(wire); ++c) {
            for (auto& vertical : columns[c]) {
                if (vertical.net == wire.net || vertical.metal != metal) continue;
                std::string layer = metal ? "Metal1" : "GatPoly";
                if (vertical.from == 0)
                    fail("net " + wire.net + " cannot cross net " + vertical.net + " at column " + column(c).name + " on " + layer);
                if (vertical.from > 0) below[vertical.wire].insert(u);
                else below[u].insert(vertical.wire);
            }
        }
    }

    // find a cycle, naming its nets
    std::vector<int> state(count, 0);
    std::vector<int> path;
    std::function<void(int)> visit = [&](int w) {
        state[w] = 1;
        path.push_back(w);
        for (int next : below[w]) {
            if (state[next] == 1) {
                std::string nets;
                for (auto it = std::find(path.begin(), path.end(), next); it != path.end(); ++it)
                    nets += (nets.empty() ? "" : ", ") + wires_[*it].net;
                throw Error(stick_.path + ": the channel cannot order nets " + nets + " (a vertical constraint cycle)");
            }
            if (!state[next]) visit(next);
        }
        path.pop_back();
        state[w] = 2;
    };
    for (int w = 0; w < count; ++w)
        if (wires_[w].region == Region::Channel && !state[w]) visit(w);

    level_of_.assign(count, -1);
    levels_.clear();
    std::vector<int> waiting;
    for (int w = 0; w < count; ++w)
        if (wires_[w].region == Region::Channel) waiting.push_back(w);
    std::sort(waiting.begin(), waiting.end(), [&](int a, int b) { return span_lo(wires_[a]) < span_lo(wires_[b]); });

    while (!waiting.empty()) {
        Level level;
        int last_hi = -10;
        std::vector<int> rest;
        for (int w : waiting) {
            bool ready = std::all_of(below[w].begin(), below[w].end(), [&](int under) {
                return level_of_[under] >= 0 && level_of_[under] < static_cast<int>(levels_.size());
            });
            // one free column between two wires on a level
            if (ready && span_lo(wires_[w]) > last_hi + 1) {
                level.wires.push_back(w);
                last_hi = span_hi(wires_[w]);
            } else {
                rest.push_back(w);
            }
        }
        if (level.wires.empty()) fail("left-edge assignment stalled");
        for (int w : level.wires) level_of_[w] = static_cast<int>(levels_.size());
        levels_.push_back(level);
        waiting = rest;
    }
}

std::vector<std::vector<LevelShape>> Compactor::wire_shapes(int w) const {
    std::vector<std::vector<LevelShape>> shapes(stick_.columns.size());
    Coord contact_half = rules_.nm("Cnt.a") / 2;
    Coord pad_half = contact_half + rules_.nm("Cnt.d");
    Coord metal_half = rules_.nm("M1.a") / 2;
    const Wire& wire = wires_[w];
    bool metal = wire.layer == WireLayer::Metal1;
    for (int c = span_lo(wire); c <= span_hi(wire); ++c) {
        Extent extent = wire_extent(wire);
        shapes[c].push_back({metal, wire.net, extent.below, extent.above, false});
        bool terminal = attaches(wire, c, Side::P) || attaches(wire, c, Side::N);
        if (terminal && metal == is_gate(c)) shapes[c].push_back({false, wire.net, pad_half, pad_half, true});
        if (terminal && !metal && !is_gate(c)) shapes[c].push_back({true, wire.net, metal_half, metal_half, false});
    }
    return shapes;
}

// Wire heights, level by level: least y from the NMOS row up, then a check against the PMOS row.
// Shapes interact in their own column, or also in the next ones with reach 1.
void Compactor::place_levels(int reach) {
    int count = static_cast<int>(wires_.size());
    Coord metal_space = rules_.nm("M1.b"), poly_space = rules_.nm("Gat.b");
    Coord endcap = rules_.nm("Gat.c"), poly_activ = rules_.nm("Gat.d");
    Coord contact_half = rules_.nm("Cnt.a") / 2, contact_activ = rules_.nm("Cnt.e");
    std::vector<std::vector<std::vector<LevelShape>>> shapes(count);
    for (int w = 0; w < count; ++w)
        if (wires_[w].region == Region::Channel) shapes[w] = wire_shapes(w);
    int columns = static_cast<int>(stick_.columns.size());
    wire_y_.assign(count, 0);

    auto clearance = [&](int c, const LevelShape& shape, bool bottom) -> Coord {
        const Column& col = column(c);
        Coord row_edge = bottom ? nrow_y1(c) : prow_y0(c);
        std::string row_net = bottom ? col.net_n : col.net_p;
        Coord need = 0, half = bottom ? shape.below : shape.above;
        if (col.kind == ColumnKind::Gate) {
            if (shape.metal) return 0;
            if (shape.net != row_net) need = endcap + poly_space + half;
            else if (shape.contact) need = std::max(half + poly_activ, contact_half + contact_activ);
            // own gate: the jog keeps Gat.d from the diffusion beside the gate, and the gate its end cap
            else need = std::max(half + poly_activ, endcap - (bottom ? shape.above : shape.below));
        } else if (!shape.metal) {
            need = shape.contact ? std::max(half + poly_activ, contact_half + contact_activ) : half + poly_activ;
        } else if (shape.net != row_net && contacted(c, bottom ? Side::N : Side::P)) {
            auto [strip_low, strip_high] = strip(c, bottom ? Side::N : Side::P);
            Coord strip_edge = bottom ? strip_high : strip_low;
            Coord gap = bottom ? strip_edge - row_edge : row_edge - strip_edge;
            need = gap + metal_space + half;
        }
        return need;
    };

    std::vector<int> order;
    for (auto& level : levels_)
        for (int w : level.wires) order.push_back(w);
    auto room = [&](int w) {
        Coord least = std::numeric_limits<Coord>::max();
        for (int c = 0; c < columns; ++c)
            for (auto& shape : shapes[w][c]) least = std::min(least, prow_y0(c) - clearance(c, shape, false));
        return least;
    };
    for (size_t k = 0; k < order.size(); ++k) {
        int w = order[k];
        Coord floor = 0;
        for (int c = 0; c < columns; ++c)
            for (auto& shape : shapes[w][c]) floor = std::max(floor, nrow_y1(c) + clearance(c, shape, true));
        auto height = [&](int distance) {
            Coord y = floor;
            for (size_t j = 0; j < k; ++j) {
                int u = order[j];
                if (level_of_[u] == level_of_[w]) continue;
                for (int c = 0; c < columns; ++c)
                    for (int next = std::max(0, c - distance); next <= std::min(columns - 1, c + distance); ++next)
                        for (auto& lower : shapes[u][c])
                            for (auto& upper : shapes[w][next])
                                if (lower.metal == upper.metal && lower.net != upper.net)
                                    y = std::max(y, wire_y_[u] + lower.above + (upper.metal ? metal_space : poly_space) + upper.below);
            }
            return snap_up(y, grid_);
        };
        Coord y = height(0);
        if (reach && height(reach) <= room(w)) y = height(reach);
        wire_y_[w] = y;
        if (std::getenv("BAGEL_DEBUG"))
            fprintf(stderr, "level %d y=%lld: %s [%s..%s]\n", level_of_[w], static_cast<long long>(wire_y_[w]), wires_[w].net.c_str(),
                    column(span_lo(wires_[w])).name.c_str(), column(span_hi(wires_[w])).name.c_str());
    }

    for (int w : order)
        for (int c = 0; c < columns; ++c)
            for (auto& shape : shapes[w][c]) {
                Coord room = prow_y0(c) - clearance(c, shape, false);
                if (wire_y_[w] > room)
                    fail("the channel is " + std::to_string(wire_y_[w] - room) + " nm too short at column " + column(c).name +
                         " for net " + wires_[w].net + " on level " + std::to_string(level_of_[w]));
            }
}

std::vector<std::pair<Coord, Coord>> Compactor::contact_stack(int index, Side side) const {
    Coord size = rules_.nm("Cnt.a"), space = rules_.nm("Cnt.b"), enclosure = rules_.nm("Cnt.c");
    Coord y0 = side == Side::N ? nrow_y0(index) : prow_y0(index);
    Coord width = side == Side::N ? chain_wn_[column(index).chain] : chain_wp_[column(index).chain];
    Coord count = std::max<Coord>(1, (width - 2 * enclosure + space) / (size + space));
    Coord stack = count * size + (count - 1) * space;
    Coord first = y0 + snap_down((width - stack) / 2, grid_);
    std::vector<std::pair<Coord, Coord>> contacts;
    for (Coord i = 0; i < count; ++i) contacts.push_back({first + i * (size + space), first + i * (size + space) + size});
    return contacts;
}

// A diffusion side needs contacts unless its net is found nowhere else, as between two series gates
bool Compactor::contacted(int index, Side side) const {
    const Column& col = column(index);
    const std::string& net = side == Side::P ? col.net_p : col.net_n;
    if (net == "VDD" || net == "VSS" || strapped(index)) return true;
    for (auto& wire : stick_.wires)
        if (attaches(wire, index, side)) return true;
    int found = 0;
    for (auto& other : stick_.columns) found += (other.net_p == net) + (other.net_n == net);
    return found > 1;
}

// Via1 on the middle of a column's contact stack
Coord Compactor::via_y(int index, Side side) const {
    auto stack = contact_stack(index, side);
    return snap_down((stack.front().first + stack.back().second) / 2, grid_);
}

// Metal1 over a column's contacts, grown to the pad of any Metal2 landing
// The pad takes its V1.c1 end caps sideways, so it fits the strip of a single contact.
std::pair<Coord, Coord> Compactor::strip(int index, Side side) const {
    auto stack = contact_stack(index, side);
    Coord metal_end = rules_.nm("M1.c1");
    Coord low = stack.front().first - metal_end, high = stack.back().second + metal_end;
    Coord pad_half = rules_.nm("V1.a") / 2 + rules_.nm("V1.c");
    for (auto& wire : wires_)
        if (wire.region == Region::Over && attaches(wire, index, side)) {
            Coord y = via_y(index, side);
            low = std::min(low, y - pad_half);
            high = std::max(high, y + pad_half);
        }
    return {low, high};
}

void Compactor::build_pieces() {
    Coord contact_half = rules_.nm("Cnt.a") / 2;
    Coord pad_half = contact_half + rules_.nm("Cnt.d");
    Coord metal_half = rules_.nm("M1.a") / 2;
    Coord metal_end = rules_.nm("M1.c1");
    Coord poly_half = rules_.nm("Gat.a") / 2;
    Coord endcap = rules_.nm("Gat.c");
    Coord activ_edge = contact_half + rules_.nm("Cnt.c");
    int count = static_cast<int>(stick_.columns.size());

    // diffusion per chain and row
    for (int first = 0; first < count;) {
        int last = first;
        while (last + 1 < count && column(last + 1).chain == column(first).chain) ++last;
        int chain = column(first).chain;
        Coord n0 = chain_n0_[chain], p1 = chain_p1_[chain];
        pieces_.push_back({Layer::Activ, "-", first, last, -activ_edge, activ_edge, n0, n0 + chain_wn_[chain], false, chain});
        pieces_.push_back({Layer::Activ, "-", first, last, -activ_edge, activ_edge, p1 - chain_wp_[chain], p1, false, chain});
        first = last + 1;
    }

    auto pad = [&](int c, Coord y, const std::string& net, bool with_contact = true) {
        pieces_.push_back({Layer::GatPoly, net, c, c, -pad_half, pad_half, y - pad_half, y + pad_half});
        if (!with_contact) return;
        Piece contact{Layer::Cont, net, c, c, -contact_half, contact_half, y - contact_half, y + contact_half};
        contact.poly_contact = true;
        pieces_.push_back(contact);
    };

    for (int c = 0; c < count; ++c) {
        const Column& col = column(c);
        if (col.kind == ColumnKind::Diff) {
            Coord reach_low[2], reach_high[2];
            bool drawn[2] = {contacted(c, Side::N), contacted(c, Side::P)};
            for (int s = 0; s < 2; ++s) {
                Side side = s ? Side::P : Side::N;
                const std::string& net = s ? col.net_p : col.net_n;
                if (!drawn[s]) continue;
                auto stack = contact_stack(c, side);
                for (auto [y0, y1] : stack) pieces_.push_back({Layer::Cont, net, c, c, -contact_half, contact_half, y0, y1});
                std::tie(reach_low[s], reach_high[s]) = strip(c, side);
                for (auto& rail : stick_.rails)
                    if (rail.terminal.column == c && rail.terminal.side == side) {
                        if (s) reach_high[s] = height_;
                        else reach_low[s] = 0;
                    }
                for (size_t w = 0; w < wires_.size(); ++w) {
                    if (!attaches(wires_[w], c, side) || wires_[w].region == Region::Over) continue;
                    Coord y = wire_y(static_cast<int>(w));
                    reach_low[s] = std::min(reach_low[s], y - metal_half);
                    reach_high[s] = std::max(reach_high[s], y + metal_half);
                    // poly landing: a short bar gives the contact its M1.c1 endcaps sideways
                    if (wires_[w].layer == WireLayer::Poly) {
                        pad(c, y, net);
                        pieces_.push_back({Layer::Metal1, net, c, c, -contact_half - metal_end, contact_half + metal_end,
                                           y - metal_half, y + metal_half});
                    }
                }
            }
            if (strapped(c)) {
                pieces_.push_back({Layer::Metal1, col.net_p, c, c, -metal_half, metal_half, std::min(reach_low[0], reach_low[1]),
                                   std::max(reach_high[0], reach_high[1])});
            } else {
                for (int s = 0; s < 2; ++s)
                    if (drawn[s])
                        pieces_.push_back({Layer::Metal1, s ? col.net_p : col.net_n, c, c, -metal_half, metal_half, reach_low[s], reach_high[s]});
            }
            continue;
        }

        // gate poly and its contacts
        Coord low = nrow_y0(c) - endcap, high = prow_y1(c) + endcap;
        Coord cut_high = nrow_y1(c) + endcap, cut_low = prow_y0(c) - endcap;
        std::map<std::string, std::vector<Coord>> landings;
        for (size_t w = 0; w < wires_.size(); ++w) {
            const Wire& wire = wires_[w];
            bool on_p = attaches(wire, c, Side::P), on_n = attaches(wire, c, Side::N);
            if (!on_p && !on_n) continue;
            Coord y = wire_y(static_cast<int>(w));
            bool metal = wire.layer == WireLayer::Metal1;
            Extent extent = metal ? Extent{pad_half, pad_half} : wire_extent(wire);
            if (metal && wire.region == Region::Channel && !is_cut(c)) landings[wire.net].push_back(y);
            else if (metal) pad(c, y, wire.net);
            if (wire.region == Region::Top) high = y + extent.above;
            else if (wire.region == Region::Bottom) low = y - extent.below;
            else if (on_p && is_cut(c)) cut_low = std::min(cut_low, y - extent.below);
            else if (on_n && is_cut(c)) cut_high = std::max(cut_high, y + extent.above);
        }
        // Two landings of one net close together: fill the poly notch between their pads, and where a
        // second contact would stand closer than Cnt.b, join the wires in Metal1 on the first contact.
        // No other net fits between such landings, so the fills short nothing.
        for (auto& [net, heights] : landings) {
            std::sort(heights.begin(), heights.end());
            Coord last = std::numeric_limits<Coord>::min() / 2;
            for (size_t i = 0; i < heights.size(); ++i) {
                Coord y = heights[i];
                bool with_contact = y - last >= rules_.nm("Cnt.a") + rules_.nm("Cnt.b");
                pad(c, y, net, with_contact);
                if (!with_contact) {
                    Coord side = contact_half + metal_end;
                    pieces_.push_back({Layer::Metal1, net, c, c, -side, side, last - metal_half, y + metal_half});
                } else {
                    last = y;
                }
                if (i && y - heights[i - 1] < 2 * pad_half + rules_.nm("Gat.b"))
                    pieces_.push_back({Layer::GatPoly, net, c, c, -pad_half, pad_half, heights[i - 1] - pad_half, y + pad_half});
            }
        }

        Coord lp = col.lp / 2, ln = col.ln / 2;
        if (is_cut(c)) {
            pieces_.push_back({Layer::GatPoly, col.net_p, c, c, -lp, lp, cut_low, high});
            pieces_.push_back({Layer::GatPoly, col.net_n, c, c, -ln, ln, low, cut_high});
        } else {
            Coord half = std::max(lp, ln);
            if (lp != ln) fail("gate " + col.name + ": an uncut gate needs one length");
            pieces_.push_back({Layer::GatPoly, col.net_p, c, c, -half, half, low, high});
        }
    }

    // Metal2 over the rows: a pad, a via and the bar
    Coord via_half = rules_.nm("V1.a") / 2;
    Coord landing_side = via_half + rules_.nm("V1.c1"), landing_end = via_half + rules_.nm("V1.c");
    Coord bar_half = via_half + std::max(rules_.nm("Mn.c"), rules_.nm("V1.c1"));
    for (auto& wire : wires_) {
        if (wire.region != Region::Over) continue;
        Coord low = std::numeric_limits<Coord>::max(), high = std::numeric_limits<Coord>::min();
        for (auto& terminal : wire.terminals) {
            Coord y = via_y(terminal.column, terminal.side);
            int c = terminal.column;

            // widen the pad until it and the contact strip reach the least Metal1 area
            auto [strip_low, strip_high] = strip(c, terminal.side);
            double strip_area = double(2 * metal_half) * double(strip_high - strip_low);
            double missing = double(rules_.nm("M1.d")) * 1000.0 - strip_area;
            Coord side = landing_side;
            if (missing > 0) side = std::max(side, snap_up(metal_half + static_cast<Coord>(std::ceil(missing / (4.0 * landing_end))), grid_));
            pieces_.push_back({Layer::Metal1, wire.net, c, c, -side, side, y - landing_end, y + landing_end});
            pieces_.push_back({Layer::Via1, wire.net, c, c, -via_half, via_half, y - via_half, y + via_half});
            low = std::min(low, y);
            high = std::max(high, y);
        }
        pieces_.push_back({Layer::Metal2, wire.net, span_lo(wire), span_hi(wire), -bar_half, bar_half, low - bar_half, high + bar_half});
    }

    // wires
    for (size_t w = 0; w < wires_.size(); ++w) {
        const Wire& wire = wires_[w];
        if (wire.region == Region::Over) continue;
        Coord y = wire_y(static_cast<int>(w));
        int lo = span_lo(wire), hi = span_hi(wire);
        bool metal = wire.layer == WireLayer::Metal1;
        auto end = [&](int c) -> Coord {
            bool terminal = attaches(wire, c, Side::P) || attaches(wire, c, Side::N);
            if (!metal) return terminal && !is_gate(c) ? pad_half : poly_half;
            return terminal && is_gate(c) ? contact_half + metal_end : metal_half;
        };
        Extent extent = wire_extent(wire);
        Piece piece{metal ? Layer::Metal1 : Layer::GatPoly, wire.net, lo, hi, -end(lo), end(hi), y - extent.below, y + extent.above};
        pieces_.push_back(piece);
        if (wire.pin) {
            piece.layer = Layer::Metal1Pin;
            pieces_.push_back(piece);
        }
    }
}


CellLayout Compactor::place() {
    int count = static_cast<int>(stick_.columns.size());
    std::vector<std::vector<Coord>> separation(count, std::vector<Coord>(count, std::numeric_limits<Coord>::min()));
    std::vector<Coord> left_margin(count, 0);
    std::vector<std::vector<std::string>> reason(count, std::vector<std::string>(count));

    auto spacing = [&](const Piece& a, const Piece& b) -> Coord {
        auto is = [](const Piece& p, Layer layer) { return p.layer == layer; };
        bool different = a.net != b.net || a.net == "-";
        if (is(a, Layer::Activ) && is(b, Layer::Activ)) return a.chain != b.chain ? rules_.nm("Act.b") : 0;
        if (is(a, Layer::GatPoly) && is(b, Layer::GatPoly)) return different ? rules_.nm("Gat.b") : 0;
        if (is(a, Layer::Cont) && is(b, Layer::Cont)) return rules_.nm("Cnt.b");
        if (is(a, Layer::Metal1) && is(b, Layer::Metal1)) return different ? rules_.nm("M1.b") : 0;
        if (is(a, Layer::Metal2) && is(b, Layer::Metal2)) return different ? rules_.nm("Mn.b") : 0;
        if (is(a, Layer::Via1) && is(b, Layer::Via1)) return rules_.nm("V1.b");
        for (auto [p, q] : {std::pair{&a, &b}, std::pair{&b, &a}}) {
            if (is(*p, Layer::Cont) && !p->poly_contact && is(*q, Layer::GatPoly)) return rules_.nm("Cnt.f");
            if (is(*p, Layer::Cont) && p->poly_contact && is(*q, Layer::Activ)) return rules_.nm("Cnt.e");
            if (is(*p, Layer::GatPoly) && is(*q, Layer::Activ)) return rules_.nm("Gat.d");
        }
        return 0;
    };
    auto margin = [&](const Piece& p) -> Coord {
        switch (p.layer) {
            case Layer::Activ: return snap_up(rules_.nm("Act.b") / 2 + rules_.nm("Act.b") % 2, grid_);
            case Layer::GatPoly: return snap_up(rules_.nm("Gat.b") / 2, grid_);
            case Layer::Cont: return snap_up(rules_.nm("Cnt.b") / 2, grid_);
            case Layer::Metal1: return snap_up(rules_.nm("M1.b") / 2, grid_);
            case Layer::Metal2: return snap_up(rules_.nm("Mn.b") / 2, grid_);
            case Layer::Via1: return snap_up(rules_.nm("V1.b") / 2, grid_);
            default: return 0;
        }
    };

    // pairwise constraints from every piece that ends at i to every piece that starts at j
    for (auto& a : pieces_) {
        left_margin[a.left] = std::max(left_margin[a.left], margin(a) - a.dx0);
        for (auto& b : pieces_) {
            if (b.left <= a.right) continue;
            Coord space = spacing(a, b);
            if (!space) continue;
            Coord gap = std::max(a.y0 - b.y1, b.y0 - a.y1);
            if (gap >= space) continue;
            Coord dx = gap <= 0 ? space : snap_up(static_cast<Coord>(std::ceil(std::sqrt(double(space * space - gap * gap)))), grid_);
            if (a.dx1 + dx - b.dx0 > separation[a.right][b.left]) {
                separation[a.right][b.left] = a.dx1 + dx - b.dx0;
                reason[a.right][b.left] = std::string(layer_info(a.layer).name) + " " + a.net + " / " + layer_info(b.layer).name + " " + b.net;
            }
        }
    }

    // least pin length: one Metal2 track pitch of the platform plus a Via1 and its enclosure
    const Coord metal2_pitch = 420;
    Coord pin_length = metal2_pitch + rules_.nm("V1.a") + 2 * rules_.nm("V1.c");
    for (auto& p : pieces_)
        if (p.layer == Layer::Metal1Pin) separation[p.left][p.right] = std::max(separation[p.left][p.right], pin_length - p.dx1 + p.dx0);

    std::vector<Coord> x(count, 0);
    for (int j = 0; j < count; ++j) {
        x[j] = left_margin[j];
        int bound = -1;
        for (int i = 0; i < j; ++i)
            if (separation[i][j] != std::numeric_limits<Coord>::min() && x[i] + separation[i][j] > x[j]) {
                x[j] = x[i] + separation[i][j];
                bound = i;
            }
        for (int i = 0; i < j; ++i) x[j] = std::max(x[j], x[i]);
        if (std::getenv("BAGEL_DEBUG"))
            fprintf(stderr, "column %s x=%lld%s%s\n", column(j).name.c_str(), static_cast<long long>(x[j]),
                    bound >= 0 ? (" from " + column(bound).name + ": ").c_str() : "", bound >= 0 ? reason[bound][j].c_str() : "");
    }
    Coord used = 0;
    for (auto& p : pieces_) used = std::max(used, x[p.right] + p.dx1 + margin(p));

    CellLayout cell;
    cell.name = stick_.cell;
    cell.site = tech_.row.get("site");
    cell.height = height_;
    cell.width = std::max(snap_up(used, cell.site), stick_.sites * cell.site);
    Coord shift = snap_down((cell.width - used) / 2, grid_);

    for (auto& p : pieces_) {
        Rect rect{x[p.left] + p.dx0 + shift, p.y0, x[p.right] + p.dx1 + shift, p.y1};
        cell.shapes.push_back({p.layer, rect, p.net});
    }
    return cell;
}

void add_row_frame(CellLayout& cell, const Tech& tech) {
    const auto& row = tech.row;
    Coord width = cell.width, height = cell.height, rail_half = row.get("rail_width") / 2;

    // rails, taps, wells
    cell.shapes.push_back({Layer::Metal1, {0, -rail_half, width, rail_half}, "VSS"});
    cell.shapes.push_back({Layer::Metal1, {0, height - rail_half, width, height + rail_half}, "VDD"});
    cell.shapes.push_back({Layer::Metal1Pin, {0, -rail_half, width, rail_half}, "VSS"});
    cell.shapes.push_back({Layer::Metal1Pin, {0, height - rail_half, width, height + rail_half}, "VDD"});
    cell.shapes.push_back({Layer::Activ, {0, row.get("tap_activ_vss_y0"), width, row.get("tap_activ_vss_y1")}, "VSS"});
    cell.shapes.push_back({Layer::Activ, {0, row.get("tap_activ_vdd_y0"), width, row.get("tap_activ_vdd_y1")}, "VDD"});
    Coord size = row.get("tap_cont_size"), pitch = row.get("tap_cont_pitch");
    for (Coord x = row.get("tap_cont_x0"); x + size <= width; x += pitch) {
        cell.shapes.push_back({Layer::Cont, {x, -size / 2, x + size, size / 2}, "VSS"});
        cell.shapes.push_back({Layer::Cont, {x, height - size / 2, x + size, height + size / 2}, "VDD"});
    }
    Coord overhang = row.get("psd_x_overhang");
    cell.shapes.push_back({Layer::pSD, {-overhang, row.get("psd_tap_y0"), width + overhang, row.get("psd_tap_y1")}, "-"});
    cell.shapes.push_back({Layer::pSD, {-overhang, row.get("psd_row_y0"), width + overhang, row.get("psd_row_y1")}, "-"});
    Coord well = row.get("nwell_x_overhang");
    cell.shapes.push_back({Layer::NWell, {-well, row.get("nwell_y0"), width + well, row.get("nwell_y1")}, "VDD"});
    cell.shapes.push_back({Layer::prBoundary, {0, 0, width, height}, "-"});
}

CellLayout Compactor::run() {
    CellLayout cell;
    if (stick_.columns.empty()) {
        cell.name = stick_.cell;
        cell.site = tech_.row.get("site");
        cell.height = tech_.row.get("height");
        cell.width = stick_.sites * cell.site;
    } else {
        setup_rows();
        expand_wires();

        // stack shapes of neighbouring columns too where the channel has room, to save width
        try {
            place_levels(1);
        } catch (const Error& error) {
            if (std::getenv("BAGEL_DEBUG")) fprintf(stderr, "neighbouring columns not stacked: %s\n", error.what());
            place_levels(0);
        }
        build_pieces();
        cell = place();
    }
    add_row_frame(cell, tech_);

    // pins and labels
    for (auto& spec : stick_.pins) {
        Pin pin{spec.name, spec.direction, "SIGNAL", {}};
        for (auto& shape : cell.shapes) {
            if (shape.net != spec.name) continue;
            if (shape.layer == Layer::Metal1) pin.rects.push_back(shape.rect);
            if (shape.layer == Layer::Metal1Pin) {
                cell.labels.push_back({Layer::Metal1Text, (shape.rect.x0 + shape.rect.x1) / 2, (shape.rect.y0 + shape.rect.y1) / 2, spec.name});
            }
        }
        cell.pins.push_back(pin);
    }
    for (auto [name, use] : {std::pair{"VDD", "POWER"}, std::pair{"VSS", "GROUND"}}) {
        Pin pin{name, "INOUT", use, {}};
        for (auto& shape : cell.shapes)
            if (shape.net == name && shape.layer == Layer::Metal1) pin.rects.push_back(shape.rect);
        cell.pins.push_back(pin);
    }
    cell.labels.push_back({Layer::Metal1Text, cell.width / 2, cell.height, "VDD"});
    cell.labels.push_back({Layer::Metal1Text, cell.width / 2, 0, "VSS"});

    auto problems = check_layout(cell, tech_);
    if (!problems.empty()) {
        std::string text;
        for (auto& problem : problems) text += "\n  " + problem;
        fail("the layout fails its own check:" + text);
    }
    return cell;
}

}  // namespace

CellLayout compact(const Stick& stick, const Tech& tech) { return Compactor(stick, tech).run(); }

// Union-find over touching shapes, then same-layer spacing
std::vector<std::string> check_layout(const CellLayout& cell, const Tech& tech) {
    std::vector<std::string> problems;
    const auto& shapes = cell.shapes;
    int count = static_cast<int>(shapes.size());
    std::vector<int> parent(count);
    for (int i = 0; i < count; ++i) parent[i] = i;
    std::function<int(int)> root = [&](int i) { return parent[i] == i ? i : parent[i] = root(parent[i]); };
    auto conductor = [](Layer layer) {
        return layer == Layer::Metal1 || layer == Layer::GatPoly || layer == Layer::Cont || layer == Layer::Via1 || layer == Layer::Metal2;
    };
    // a cut joins the two layers it lies between
    auto joins = [](Layer cut, Layer other) {
        if (cut == Layer::Cont) return other == Layer::Metal1 || other == Layer::GatPoly;
        if (cut == Layer::Via1) return other == Layer::Metal1 || other == Layer::Metal2;
        return false;
    };
    auto where = [](const Rect& r) {
        std::ostringstream text;
        text << "(" << r.x0 / 1000.0 << ", " << r.y0 / 1000.0 << ")";
        return text.str();
    };

    for (int i = 0; i < count; ++i) {
        if (!conductor(shapes[i].layer)) continue;
        for (int j = i + 1; j < count; ++j) {
            if (!conductor(shapes[j].layer)) continue;
            bool same = shapes[i].layer == shapes[j].layer;
            bool through_cut = joins(shapes[i].layer, shapes[j].layer) || joins(shapes[j].layer, shapes[i].layer);
            if ((same && shapes[i].rect.touches(shapes[j].rect)) || (through_cut && shapes[i].rect.overlaps(shapes[j].rect)))
                parent[root(i)] = root(j);
        }
    }

    // one net a piece, and one piece a net
    std::map<int, std::set<std::string>> nets_of;
    std::map<std::string, std::set<int>> pieces_of;
    std::map<int, int> sample;
    for (int i = 0; i < count; ++i) {
        if (!conductor(shapes[i].layer) || shapes[i].net == "-") continue;
        int r = root(i);
        nets_of[r].insert(shapes[i].net);
        pieces_of[shapes[i].net].insert(r);
        sample[r] = i;
    }
    for (auto& [r, nets] : nets_of)
        if (nets.size() > 1) {
            std::string names;
            for (auto& net : nets) names += (names.empty() ? "" : " and ") + net;
            problems.push_back("nets " + names + " share a shape near " + where(shapes[sample[r]].rect));
        }
    for (auto& [net, pieces] : pieces_of)
        if (pieces.size() > 1) problems.push_back("net " + net + " is in " + std::to_string(pieces.size()) + " pieces");

    // spacing regardless of net
    const auto& rules = tech.rules;
    std::map<Layer, Coord> space = {{Layer::Metal1, rules.nm("M1.b")}, {Layer::GatPoly, rules.nm("Gat.b")},
                                    {Layer::Cont, rules.nm("Cnt.b")}, {Layer::Activ, rules.nm("Act.b")},
                                    {Layer::Via1, rules.nm("V1.b")},  {Layer::Metal2, rules.nm("Mn.b")}};
    std::map<Layer, Coord> width = {{Layer::Metal1, rules.nm("M1.a")}, {Layer::GatPoly, rules.nm("Gat.a")},
                                    {Layer::Activ, rules.nm("Act.a")}, {Layer::Metal2, rules.nm("Mn.a")}};
    for (int i = 0; i < count; ++i) {
        auto found = width.find(shapes[i].layer);
        if (found != width.end() && std::min(shapes[i].rect.width(), shapes[i].rect.height()) < found->second)
            problems.push_back(std::string(layer_info(shapes[i].layer).name) + " narrower than its rule near " + where(shapes[i].rect));
    }
    std::vector<int> merged(count);
    for (int i = 0; i < count; ++i) merged[i] = i;
    std::function<int(int)> top = [&](int i) { return merged[i] == i ? i : merged[i] = top(merged[i]); };
    for (int i = 0; i < count; ++i)
        for (int j = i + 1; j < count; ++j)
            if (shapes[i].layer == shapes[j].layer && shapes[i].rect.touches(shapes[j].rect)) merged[top(i)] = top(j);
    for (int i = 0; i < count; ++i) {
        auto rule = space.find(shapes[i].layer);
        if (rule == space.end()) continue;
        for (int j = i + 1; j < count; ++j) {
            if (shapes[j].layer != shapes[i].layer || top(i) == top(j)) continue;
            const Rect &a = shapes[i].rect, &b = shapes[j].rect;
            if (a.touches(b)) continue;
            Coord dx = std::max<Coord>(0, std::max(a.x0 - b.x1, b.x0 - a.x1));
            Coord dy = std::max<Coord>(0, std::max(a.y0 - b.y1, b.y0 - a.y1));
            if (dx * dx + dy * dy < rule->second * rule->second)
                problems.push_back(std::string(layer_info(shapes[i].layer).name) + " space under " + std::to_string(rule->second) +
                                   " nm between " + shapes[i].net + " " + where(a) + " and " + shapes[j].net + " " + where(b));
        }
    }

    // spacing between layers: diff contact to gate, poly contact to diffusion, poly to diffusion
    struct CrossRule {
        Layer first;
        bool poly_contact;
        Layer second;
        const char* rule;
    };
    auto is_poly_contact = [&](const Shape& contact) {
        for (auto& other : shapes)
            if (other.layer == Layer::GatPoly && other.rect.overlaps(contact.rect)) return true;
        return false;
    };
    for (auto cross : {CrossRule{Layer::Cont, false, Layer::GatPoly, "Cnt.f"}, CrossRule{Layer::Cont, true, Layer::Activ, "Cnt.e"},
                       CrossRule{Layer::GatPoly, false, Layer::Activ, "Gat.d"}}) {
        Coord limit = rules.nm(cross.rule);
        for (auto& a : shapes) {
            if (a.layer != cross.first) continue;
            if (a.layer == Layer::Cont && is_poly_contact(a) != cross.poly_contact) continue;
            for (auto& b : shapes) {
                if (b.layer != cross.second || a.rect.touches(b.rect)) continue;
                Coord dx = std::max<Coord>(0, std::max(a.rect.x0 - b.rect.x1, b.rect.x0 - a.rect.x1));
                Coord dy = std::max<Coord>(0, std::max(a.rect.y0 - b.rect.y1, b.rect.y0 - a.rect.y1));
                if (dx * dx + dy * dy < limit * limit)
                    problems.push_back(std::string(cross.rule) + ": " + layer_info(a.layer).name + " " + where(a.rect) + " within " +
                                       std::to_string(limit) + " nm of " + layer_info(b.layer).name + " " + where(b.rect));
            }
        }
    }
    return problems;
}

}  // namespace bagel
