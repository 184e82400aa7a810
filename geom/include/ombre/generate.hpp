// ----------------------------------------------------------------------------
// generate.hpp     command line shared by every cell generator
// ----------------------------------------------------------------------------
#pragma once

#include "ombre/row.hpp"

namespace ombre {

// The kit folder from --kit, or else $PDK_ROOT/ihp-sg13g2; throws if it is missing.
std::string kit_root(const std::string& given);

// Reads the kit, builds one cell and writes its GDS and LEF, or nothing on an error.
int generate(int argc, char** argv, Cell (*make)(const Template&));

}  // namespace ombre
