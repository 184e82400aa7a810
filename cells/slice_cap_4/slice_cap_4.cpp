// ----------------------------------------------------------------------------
// slice_cap_4.cpp     decap fill of 4 sites
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

using namespace ombre;

namespace {

Cell make(const SliceTemplate& slice) {
    const RuleSet& rule = slice.rules;
    Cell cell;
    cell.name = "slice_cap_4";
    cell.site = slice.site_name;
    cell.width = 4 * slice.site_width;
    cell.height = slice.height;
    draw_frame(cell, slice);

    // The longest gate whose diffusion keeps the side margin
    Coord contact = rule["Cnt_a"];
    Coord reach = slice.side_margin + rule["Cnt_c"] + contact + rule["Cnt_f"];
    draw_decap(cell, slice, reach, cell.width - reach);
    return cell;
}

}  // namespace

int main(int argc, char** argv) { return generate(argc, argv, make); }
