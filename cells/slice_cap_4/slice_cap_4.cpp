// ----------------------------------------------------------------------------
// slice_cap_4.cpp     decap fill of 4 sites
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

using namespace ombre;

namespace {

Cell make(const SliceTemplate& slice) {
    Cell cell = slice_cell(slice, "slice_cap_4", 4);

    // Longest gate whose diffusion keeps the side margin
    Coord reach = slice.side_margin + slice.sizes.activ_past_contact + slice.sizes.contact_from_gate;
    draw_decap(cell, slice, reach, cell.width - reach);
    return cell;
}

}  // namespace

int main(int argc, char** argv) { return generate(argc, argv, make); }
