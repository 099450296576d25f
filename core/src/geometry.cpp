// Kit layer table
#include "bagel/geometry.hpp"

#include <stdexcept>

namespace bagel {

namespace {
// Names and numbers as in the kit's layer map
const LayerInfo layer_table[] = {
    {"Activ", 1, 0},      {"GatPoly", 5, 0},     {"Cont", 6, 0}, {"Metal1", 8, 0},        {"Metal1.pin", 8, 2},
    {"Metal1.text", 8, 25}, {"NWell", 31, 0},    {"pSD", 14, 0}, {"prBoundary", 189, 4},
    {"Via1", 19, 0},        {"Metal2", 10, 0},
};
}  // namespace

const LayerInfo& layer_info(Layer layer) { return layer_table[static_cast<int>(layer)]; }

Coord snap_up(Coord value, Coord grid) {
    Coord remainder = ((value % grid) + grid) % grid;
    return remainder ? value + grid - remainder : value;
}

Coord snap_down(Coord value, Coord grid) {
    Coord remainder = ((value % grid) + grid) % grid;
    return value - remainder;
}

}  // namespace bagel
