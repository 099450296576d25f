// Shapes on kit layers
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace bagel {

using Coord = std::int64_t;  // nanometres

enum class Layer { Activ, GatPoly, Cont, Metal1, Metal1Pin, Metal1Text, NWell, pSD, prBoundary, Via1, Metal2 };

struct LayerInfo {
    const char* name;
    int gds_layer;
    int gds_datatype;
};

const LayerInfo& layer_info(Layer layer);

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool overlaps(const Rect& other) const {
        return x0 < other.x1 && other.x0 < x1 && y0 < other.y1 && other.y0 < y1;
    }
    bool touches(const Rect& other) const {
        return x0 <= other.x1 && other.x0 <= x1 && y0 <= other.y1 && other.y0 <= y1;
    }
};

struct Shape {
    Layer layer;
    Rect rect;
    std::string net;  // "-" when the shape belongs to no net
};

struct Label {
    Layer layer;
    Coord x, y;
    std::string text;
};

struct Pin {
    std::string name;
    std::string direction;  // INPUT, OUTPUT, INOUT
    std::string use;        // SIGNAL, POWER, GROUND
    std::vector<Rect> rects;
};

struct CellLayout {
    std::string name;
    Coord width = 0;
    Coord height = 0;
    Coord site = 0;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::vector<Pin> pins;
};

Coord snap_up(Coord value, Coord grid);
Coord snap_down(Coord value, Coord grid);

}  // namespace bagel
