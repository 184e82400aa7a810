// ----------------------------------------------------------------------------
// slice_fill_2.cpp     fill of 2 sites with rails, NWell and pSD
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

using namespace ombre;

namespace {

Cell make(const SliceTemplate& slice) { return slice_cell(slice, "slice_fill_2", 2); }

}  // namespace

int main(int argc, char** argv) { return generate(argc, argv, make); }
