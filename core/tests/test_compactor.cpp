// Compactor tests
#include <algorithm>
#include <fstream>
#include <iterator>
#include <limits>
#include <set>

#include "bagel/compactor.hpp"
#include "bagel/stick.hpp"
#include "bagel/tech.hpp"
#include "check.hpp"

using namespace bagel;

namespace {

struct Gap {
    Coord value = std::numeric_limits<Coord>::max();
    size_t moved = 0;
    int axis = 0;  // 0 moves in x, 1 in y
    int sense = 1; // towards the neighbour
};

bool poly_contact(const CellLayout& cell, const Shape& contact) {
    for (auto& shape : cell.shapes)
        if (shape.layer == Layer::GatPoly && shape.rect.overlaps(contact.rect)) return true;
    return false;
}

// Closest facing pair of shapes on two layers, of different nets where the layers are one
Gap closest(const CellLayout& cell, Layer first, Layer second, int contact_kind) {
    Gap gap;
    for (size_t i = 0; i < cell.shapes.size(); ++i) {
        const Shape& a = cell.shapes[i];
        if (a.layer != first) continue;
        if (contact_kind >= 0 && poly_contact(cell, a) != (contact_kind == 1)) continue;
        for (size_t j = 0; j < cell.shapes.size(); ++j) {
            const Shape& b = cell.shapes[j];
            if (b.layer != second || i == j) continue;
            if (first == second && a.net == b.net && a.net != "-") continue;
            const Rect &p = a.rect, &q = b.rect;
            bool facing_x = p.y0 < q.y1 && q.y0 < p.y1, facing_y = p.x0 < q.x1 && q.x0 < p.x1;
            Coord candidates[4][3] = {{facing_x, q.x0 - p.x1, 0}, {facing_x, p.x0 - q.x1, 1},
                                      {facing_y, q.y0 - p.y1, 2}, {facing_y, p.y0 - q.y1, 3}};
            for (auto& [facing, distance, kind] : candidates)
                if (facing && distance > 0 && distance < gap.value)
                    gap = {distance, i, kind >= 2 ? 1 : 0, kind % 2 ? -1 : 1};
        }
    }
    return gap;
}

bool mentions(const std::vector<std::string>& problems, const std::string& words) {
    return std::any_of(problems.begin(), problems.end(), [&](auto& text) { return text.find(words) != std::string::npos; });
}

const std::string pair_stick =
    "cell tgate_pair\n"
    "diff a net=A\n"
    "gate g p=GN n=G wp=0.5 wn=0.4 l=0.13\n"
    "diff x net=X\n"
    "gate h p=GN n=G wp=0.5 wn=0.4 l=0.13\n"
    "diff b net=B\n"
    "strap a\nstrap x\nstrap b\n"
    "wire channel G LAYER g.n h.n\n"
    "wire channel GN LAYER g.p h.p\n"
    "wire top GN m1 g.p span=a..g\n"
    "wire bottom G m1 g.n span=a..g\n";

std::string pair_with(const std::string& layer) {
    std::string text = pair_stick;
    for (auto at = text.find("LAYER"); at != std::string::npos; at = text.find("LAYER")) text.replace(at, 5, layer);
    return text;
}

// Gates in a row, each with a Metal1 wire from its own gate to the last one, so every wire needs its own level
std::string stacked_levels(int count, const std::string& widths) {
    std::string text = "cell levels\n";
    for (int i = 0; i < count; ++i) {
        text += "diff d" + std::to_string(i) + " p=P" + std::to_string(i) + " n=N" + std::to_string(i) + "\n";
        text += "gate g" + std::to_string(i) + " net=G" + std::to_string(i) + " " + widths + " l=0.13\n";
    }
    text += "diff d" + std::to_string(count) + " p=P" + std::to_string(count) + " n=N" + std::to_string(count) + "\n";
    for (int i = 0; i < count; ++i)
        text += "wire channel G" + std::to_string(i) + " m1 g" + std::to_string(i) + " span=g" + std::to_string(i) + "..g" +
                std::to_string(count - 1) + "\n";
    return text;
}

}  // namespace

int main() {
    Tech tech = Tech::load(".");

    std::cout << "compacting bagel_fa14_1\n";
    CellLayout cell = compact(parse_stick_file("cells/bagel_fa14_1/bagel_fa14_1.stick"), tech);
    EXPECT(check_layout(cell, tech).empty(), "bagel_fa14_1 passes its own check");
    EXPECT(cell.width % cell.site == 0, "width is whole sites");
    for (auto& shape : cell.shapes)
        EXPECT(shape.rect.x0 % 5 == 0 && shape.rect.y0 % 5 == 0 && shape.rect.x1 % 5 == 0 && shape.rect.y1 % 5 == 0,
               "every vertex on the 5 nm grid");

    std::cout << "each spacing the compactor uses, and 5 nm short of it\n";
    struct Case {
        Layer first, second;
        int contact_kind;  // -1 any, 0 on diffusion, 1 on poly
        const char* rule;
        const char* words;
        bool binding;      // the least-width placement sits exactly on it
    };
    const Case cases[] = {
        {Layer::Metal1, Layer::Metal1, -1, "M1.b", "Metal1 space under", false},
        {Layer::GatPoly, Layer::GatPoly, -1, "Gat.b", "GatPoly space under", false},
        {Layer::Cont, Layer::Cont, -1, "Cnt.b", "Cont space under", false},
        {Layer::Activ, Layer::Activ, -1, "Act.b", "Activ space under", true},
        {Layer::Cont, Layer::GatPoly, 0, "Cnt.f", "Cnt.f", true},
        {Layer::Cont, Layer::Activ, 1, "Cnt.e", "Cnt.e", false},
        {Layer::GatPoly, Layer::Activ, -1, "Gat.d", "Gat.d", false},
    };
    for (auto& item : cases) {
        Gap gap = closest(cell, item.first, item.second, item.contact_kind);
        Coord rule = tech.rules.nm(item.rule);
        std::cout << "  " << item.rule << ": closest " << gap.value << " nm, rule " << rule << " nm\n";
        EXPECT(gap.value != std::numeric_limits<Coord>::max(), std::string(item.rule) + " has a pair to measure");
        EXPECT(gap.value >= rule, std::string(item.rule) + " is met");
        if (item.binding) EXPECT(gap.value == rule, std::string(item.rule) + " binds the width");

        // shift the pair 5 nm under the rule
        CellLayout short_copy = cell;
        Rect& moved = short_copy.shapes[gap.moved].rect;
        Coord shift = (gap.value - rule + 5) * gap.sense;
        (gap.axis ? moved.y0 : moved.x0) += shift;
        (gap.axis ? moved.y1 : moved.x1) += shift;
        EXPECT(mentions(check_layout(short_copy, tech), item.words), std::string(item.rule) + " 5 nm short is caught");
    }

    std::cout << "a transmission-gate pair whose output strap is crossed in poly\n";
    CellLayout pair = compact(parse_stick_text(pair_with("poly"), "pair.stick"), tech);
    EXPECT(check_layout(pair, tech).empty(), "the pair passes its own check");
    Rect strap{};
    for (auto& shape : pair.shapes)
        if (shape.layer == Layer::Metal1 && shape.net == "X" && shape.rect.height() > strap.height()) strap = shape.rect;
    int under = 0;
    for (auto& shape : pair.shapes)
        if (shape.layer == Layer::GatPoly && (shape.net == "G" || shape.net == "GN") && shape.rect.overlaps(strap)) ++under;
    EXPECT(under == 2, "G and GN both pass under the X strap");

    std::cout << "the same pair crossed in Metal1 must fail with the nets named\n";
    EXPECT_ERROR(compact(parse_stick_text(pair_with("m1"), "pair.stick"), tech), "cannot cross net X at column x on Metal1");

    std::cout << "a cycle of vertical constraints names its nets\n";
    std::string mux = pair_with("poly");
    mux.replace(mux.find("gate h p=GN n=G"), 15, "gate h p=G n=GN");
    mux.replace(mux.find("wire channel G poly g.n h.n"), 27, "wire channel G poly g.n h.p");
    mux.replace(mux.find("wire channel GN poly g.p h.p"), 28, "wire channel GN poly g.p h.n");
    EXPECT_ERROR(compact(parse_stick_text(mux, "mux.stick"), tech), "cannot order nets");

    std::cout << "a channel too short for its levels\n";
    std::ifstream source("cells/bagel_fa14_1/bagel_fa14_1.stick");
    std::string tall((std::istreambuf_iterator<char>(source)), std::istreambuf_iterator<char>());
    int widened = 0;
    for (auto at = tall.find("wp=0.40 wn=0.30"); at != std::string::npos; at = tall.find("wp=0.40 wn=0.30"), ++widened)
        tall.replace(at, 15, "wp=0.45 wn=0.30");
    EXPECT(widened == 6, "six gates of bagel_fa14_1 widened");
    EXPECT_ERROR(compact(parse_stick_text(tall, "tall.stick"), tech), "nm too short at column g6 for net CI");

    std::cout << "channel levels: four fit between 0.40/0.30 rows, three between 0.60/0.40\n";
    CellLayout four = compact(parse_stick_text(stacked_levels(4, "wp=0.40 wn=0.30"), "levels.stick"), tech);
    EXPECT(check_layout(four, tech).empty(), "four levels pass their own check");
    EXPECT_ERROR(compact(parse_stick_text(stacked_levels(5, "wp=0.40 wn=0.30"), "levels.stick"), tech), "on level 4");
    CellLayout three = compact(parse_stick_text(stacked_levels(3, "wp=0.60 wn=0.40"), "levels.stick"), tech);
    EXPECT(check_layout(three, tech).empty(), "three levels pass their own check");
    EXPECT_ERROR(compact(parse_stick_text(stacked_levels(4, "wp=0.60 wn=0.40"), "levels.stick"), tech), "on level 3");

    std::cout << "Metal2 over the rows: a bar along the PMOS row and a join across one column\n";
    const std::string joined =
        "cell joined\n"
        "diff a p=X n=VSS\ngate g net=G wp=0.40 wn=0.30 l=0.13\ndiff b p=VDD n=VSS\n"
        "gate h net=H wp=0.40 wn=0.30 l=0.13\ndiff c p=X n=Y\ngate k net=K wp=0.40 wn=0.30 l=0.13\ndiff d net=Z\n"
        "gate m net=M wp=0.40 wn=0.30 l=0.13\ndiff e p=P n=Q\ngate n net=N wp=0.40 wn=0.30 l=0.13\ndiff f p=R n=VSS\n"
        "gate o net=O wp=0.40 wn=0.30 l=0.13\ndiff s p=SP n=SN\ngate q net=O2 wp=0.40 wn=0.30 l=0.13\ndiff t p=VDD n=VSS\n"
        "rail a.n\nrail b.p\nrail b.n\nrail f.n\nrail t.p\nrail t.n\n"
        "wire over X m2 a.p c.p\nwire over Z m2 d.p d.n\n"
        "wire channel G m1 g span=a..g\nwire channel H m1 h span=h..c\nwire channel Y m1 c.n span=c..k\n"
        "wire channel K m1 k span=k..d\nwire channel M m1 m span=m..e\nwire channel Z m1 d.p span=d..m\n"
        "wire channel N m1 n span=n..f\nwire channel P m1 e.p span=e..n\nwire channel Q m1 e.n span=e..n\n"
        "wire channel R m1 f.p span=n..f\n";
    CellLayout over = compact(parse_stick_text(joined, "joined.stick"), tech);
    EXPECT(check_layout(over, tech).empty(), "the Metal2 cell passes its own check");
    int vias = 0, bars = 0;
    for (auto& shape : over.shapes) {
        vias += shape.layer == Layer::Via1;
        bars += shape.layer == Layer::Metal2;
    }
    EXPECT(vias == 4 && bars == 2, "two vias for each Metal2 wire and one bar each");
    Coord metal_area = 0;
    for (auto& shape : over.shapes)
        if (shape.layer == Layer::Metal1 && shape.net == "X" && shape.rect.x0 < over.width / 4) metal_area += shape.rect.width() * shape.rect.height();
    EXPECT(metal_area >= tech.rules.nm("M1.d") * 1000, "the Metal1 under a landing reaches M1.d");

    std::cout << "Metal2 of two nets 5 nm under Mn.b is caught\n";
    CellLayout close = over;
    Rect* first = nullptr;
    Rect* second = nullptr;
    for (auto& shape : close.shapes)
        if (shape.layer == Layer::Metal2) (first ? second : first) = &shape.rect;
    Coord gap = std::max(second->x0 - first->x1, first->x0 - second->x1);
    Coord shift = gap - tech.rules.nm("Mn.b") + 5;
    if (second->x0 > first->x1) {
        second->x0 -= shift;
        second->x1 -= shift;
    } else {
        second->x0 += shift;
        second->x1 += shift;
    }
    EXPECT(mentions(check_layout(close, tech), "Metal2 space under"), "Metal2 5 nm short is caught");

    std::cout << "a diffusion between two series gates, used nowhere else, gets no contact\n";
    int used = 0, series = 0;
    for (auto& shape : over.shapes) {
        used += shape.layer == Layer::Cont && shape.net == "P";
        series += (shape.layer == Layer::Cont || shape.layer == Layer::Metal1) && (shape.net == "SP" || shape.net == "SN");
    }
    EXPECT(used == 1, "the wired PMOS side of e keeps its contact");
    EXPECT(series == 0, "the series node s has no contact and no Metal1");

    std::cout << "a width that crosses the NWell edge\n";
    std::string wide = pair_with("poly");
    for (auto at = wide.find("wn=0.4"); at != std::string::npos; at = wide.find("wn=0.4")) wide.replace(at, 6, "wn=0.75");
    EXPECT_ERROR(compact(parse_stick_text(wide, "wide.stick"), tech), "wn reaches within NW.d");

    std::cout << "a cycle that a dogleg at the middle terminal resolves\n";
    const std::string dogleg =
        "cell dogleg\n"
        "diff d1 p=A n=B\n"
        "gate g2 net=X wp=0.5 wn=0.4 l=0.13\n"
        "diff d3 p=VDD n=VSS\n"
        "gate g4 net=A wp=0.5 wn=0.4 l=0.13\n"
        "diff d5 p=VDD n=VSS\n"
        "gate g6 net=Y wp=0.5 wn=0.4 l=0.13\n"
        "diff d7 p=B n=A\n"
        "rail d3.p\nrail d3.n\nrail d5.p\nrail d5.n\n"
        "wire channel A m1 d1.p g4 d7.n\n"
        "wire channel B m1 d1.n d7.p\n";
    CellLayout split = compact(parse_stick_text(dogleg, "dogleg.stick"), tech);
    EXPECT(check_layout(split, tech).empty(), "the dogleg layout passes its own check");
    std::set<Coord> heights;
    for (auto& shape : split.shapes)
        if (shape.layer == Layer::Metal1 && shape.net == "A" && shape.rect.width() > shape.rect.height()) heights.insert(shape.rect.y0);
    EXPECT(heights.size() == 2, "A runs on two levels joined at its gate");
    std::string no_middle = dogleg;
    no_middle.replace(no_middle.find("d1.p g4 d7.n"), 12, "d1.p d7.n");
    EXPECT_ERROR(compact(parse_stick_text(no_middle, "dogleg.stick"), tech), "cannot order nets");

    return finish("test_compactor");
}
