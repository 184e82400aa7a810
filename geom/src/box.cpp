// ----------------------------------------------------------------------------
// box.cpp     boxes and units on the 5 nm grid
// ----------------------------------------------------------------------------
#include "ombre/geom.hpp"

#include <algorithm>
#include <cmath>

namespace ombre {

Coord nm(double microns) { return static_cast<Coord>(std::llround(microns * 1000.0)); }

double um(Coord nanometres) { return static_cast<double>(nanometres) / 1000.0; }

bool on_grid(Coord value) { return value % grid_nm == 0; }

Box::Box(Coord left, Coord bottom, Coord right, Coord top)
    : x0(std::min(left, right)), y0(std::min(bottom, top)), x1(std::max(left, right)), y1(std::max(bottom, top)) {}

Box Box::grown(Coord dx, Coord dy) const {
    Box out;
    out.x0 = x0 - dx;
    out.y0 = y0 - dy;
    out.x1 = x1 + dx;
    out.y1 = y1 + dy;
    return out;
}

bool Box::overlaps(const Box& other) const {
    return x0 < other.x1 && other.x0 < x1 && y0 < other.y1 && other.y0 < y1;
}

bool Box::touches(const Box& other) const {
    return x0 <= other.x1 && other.x0 <= x1 && y0 <= other.y1 && other.y0 <= y1;
}

bool Box::contains(const Box& other) const {
    return x0 <= other.x0 && y0 <= other.y0 && other.x1 <= x1 && other.y1 <= y1;
}

Box Box::joined(const Box& other) const {
    return {std::min(x0, other.x0), std::min(y0, other.y0), std::max(x1, other.x1), std::max(y1, other.y1)};
}

bool Box::operator==(const Box& other) const {
    return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
}

Box centred(Coord cx, Coord cy, Coord width, Coord height) {
    return {cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height};
}

}  // namespace ombre
