// ----------------------------------------------------------------------------
// slice_fill_2.cpp     fill of 2 sites with rails, NWell and pSD
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

using namespace ombre;

namespace {

Cell make(const SliceTemplate& slice) {
    Cell cell;
    cell.name = "slice_fill_2";
    cell.site = slice.site_name;
    cell.width = 2 * slice.site_width;
    cell.height = slice.height;
    draw_frame(cell, slice);
    return cell;
}

}  // namespace

int main(int argc, char** argv) { return generate(argc, argv, make); }
