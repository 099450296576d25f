// LEF abstract and shape list
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>

#include "bagel/tech.hpp"
#include "bagel/writers.hpp"

namespace bagel {

namespace {
std::string um(Coord value) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(3) << value / 1000.0;
    std::string s = text.str();
    while (s.back() == '0') s.pop_back();
    if (s.back() == '.') s.pop_back();
    return s;
}

std::string rect_line(const Rect& r) {
    return "        RECT " + um(r.x0) + " " + um(r.y0) + " " + um(r.x1) + " " + um(r.y1) + " ;\n";
}
}  // namespace

void write_lef(const CellLayout& cell, const std::string& path) {
    std::ofstream out(path);
    if (!out) throw Error(path + ": cannot write");
    out << "# Written by bagel-geo from the cell's stick diagram; do not edit.\n";
    out << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    out << "MACRO " << cell.name << "\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN " << cell.name << " 0 0 ;\n";
    out << "  SIZE " << um(cell.width) << " BY " << um(cell.height) << " ;\n  SYMMETRY X Y ;\n  SITE CoreSite ;\n";

    std::set<std::string> pin_nets;
    for (auto& pin : cell.pins) {
        pin_nets.insert(pin.name);
        out << "  PIN " << pin.name << "\n    DIRECTION " << pin.direction << " ;\n    USE " << pin.use << " ;\n";
        if (pin.use != "SIGNAL") out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n      LAYER Metal1 ;\n";
        for (auto& rect : pin.rects) out << rect_line(rect);
        out << "    END\n  END " << pin.name << "\n";
    }

    // every other Metal1 shape
    out << "  OBS\n    LAYER Metal1 ;\n";
    for (auto& shape : cell.shapes)
        if (shape.layer == Layer::Metal1 && !pin_nets.count(shape.net)) out << rect_line(shape.rect);

    // Metal2 and its vias, whatever their net
    for (auto [layer, name] : {std::pair{Layer::Via1, "Via1"}, std::pair{Layer::Metal2, "Metal2"}}) {
        std::string lines;
        for (auto& shape : cell.shapes)
            if (shape.layer == layer) lines += rect_line(shape.rect);
        if (!lines.empty()) out << "    LAYER " << name << " ;\n" << lines;
    }
    out << "  END\nEND " << cell.name << "\n\nEND LIBRARY\n";
    if (!out) throw Error(path + ": write failed");
}

void write_shapes(const CellLayout& cell, const std::string& path) {
    std::ofstream out(path);
    if (!out) throw Error(path + ": cannot write");
    out << "# Written by bagel-geo for " << cell.name << "; shapes in nm\n";
    for (auto& shape : cell.shapes) {
        const auto& info = layer_info(shape.layer);
        const Rect& r = shape.rect;
        out << "rect\t" << info.gds_layer << "\t" << info.gds_datatype << "\t" << r.x0 << "\t" << r.y0 << "\t" << r.x1 << "\t"
            << r.y1 << "\t" << shape.net << "\n";
    }
    for (auto& label : cell.labels) {
        const auto& info = layer_info(label.layer);
        out << "text\t" << info.gds_layer << "\t" << info.gds_datatype << "\t" << label.x << "\t" << label.y << "\t" << label.text << "\n";
    }
    if (!out) throw Error(path + ": write failed");
}

}  // namespace bagel
