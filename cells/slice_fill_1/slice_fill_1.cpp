// ----------------------------------------------------------------------------
// slice_fill_1.cpp     fill of 1 site with rails, NWell and pSD
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

using namespace ombre;

namespace {

Cell make(const SliceTemplate& slice) { return slice_cell(slice, "slice_fill_1", 1); }

}  // namespace

int main(int argc, char** argv) { return generate(argc, argv, make); }
