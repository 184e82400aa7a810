// ----------------------------------------------------------------------------
// slice_fill_1.cpp     fill of 1 site with rails, NWell and pSD
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

using namespace ombre;

namespace {

Cell make(const Template& plan) {
    Cell cell;
    cell.name = "slice_fill_1";
    cell.site = "OmbreSite";
    cell.width = 1 * plan.site_width;
    cell.height = plan.height;
    draw_frame(cell, plan);
    return cell;
}

}  // namespace

int main(int argc, char** argv) { return generate(argc, argv, make); }
