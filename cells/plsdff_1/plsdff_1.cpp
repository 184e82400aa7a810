// ----------------------------------------------------------------------------
// plsdff_1.cpp     pulse-latch bit with MUX scan, Fig. 2
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

using namespace ombre;

namespace {

// Tracks
constexpr int low    = 1;
constexpr int pad_lo = 2;
constexpr int pad_mid = 3;
constexpr int pad_hi = 4;
constexpr int pmos   = 6;

Cell make(const Template& plan) {
    RowCell spec;
    spec.name = "plsdff_1";

    // G2, the SE inverter
    spec.islands.push_back({{{"SEb", "SEb"}, {"VSS", "VDD"}},
                            {{"SE", pad_hi}}});

    // G1, the scan multiplexer as an AOI22 on n0
    spec.islands.push_back({{{"VSS", "yp"}, {"", "VDD"}, {"n0", "yp"}, {"", "n0"}, {"VSS", "yp"}},
                            {{"D", pad_lo}, {"SEb", pad_mid}, {"SE", pad_hi}, {"SI", pad_hi}}});

    // G3 to G5, the latch: pass gate from n0 to n1, clocked feedback from n2
    spec.islands.push_back({{{"VSS", "n0"}, {"", "n1"}, {"n1", ""}, {"n0", "VDD"}},
                            {{"Pb", pad_lo}, {"n2", pad_lo}, {"P", pad_hi}}});

    // G4 and G6, the inverters on n1
    spec.islands.push_back({{{"n2", "n2"}, {"VSS", "VDD"}, {"Q", "Q"}},
                            {{"n1", pad_hi}, {"n1", pad_hi}}});

    spec.routes = {{"Pb", pad_lo}, {"n2", pad_lo}, {"SEb", pad_mid}, {"n0", pad_mid},
                   {"SE", pad_hi},  {"SI", pad_hi}, {"n1", pad_hi},   {"yp", pmos},
                   {"D", low},      {"Q", low},     {"P", pmos}};

    // n0 leaves the multiplexer on a jog under the SE pad, so its N contact needs no via.
    spec.links = {{"n0", 1, 4, 6, 1440}};
    spec.quiet = {{1, 4, "n0"}};

    spec.pins = {{"D", Direction::input, 3},   {"SE", Direction::input, 5},
                 {"SI", Direction::input, 11}, {"Pb", Direction::input, 1},
                 {"P", Direction::input, -1},  {"Q", Direction::output, 20}};
    return compile(spec, plan).cell;
}

}  // namespace

int main(int argc, char** argv) { return generate(argc, argv, make); }
