// ----------------------------------------------------------------------------
// plsdff_1.cpp     pulse-latch bit with MUX scan, Fig. 2
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

using namespace ombre;

namespace {

// Metal2 track indices
constexpr int nmos_contact_track = 1;   // level with the N contacts
constexpr int pad_low            = 2;
constexpr int pad_middle         = 3;
constexpr int pad_high           = 4;
constexpr int pmos_contact_track = 6;   // level with the upper P contacts

Cell make(const SliceTemplate& slice) {
    RowCell spec;
    spec.name = "plsdff_1";

    // G2, the SE inverter
    spec.islands.push_back({{{"SEb", "SEb"}, {"VSS", "VDD"}},
                            {{"SE", pad_high}}});

    // G1, the scan multiplexer as an AOI22 on n0
    spec.islands.push_back({{{"VSS", "yp"}, {"", "VDD"}, {"n0", "yp"}, {"", "n0"}, {"VSS", "yp"}},
                            {{"D", pad_low}, {"SEb", pad_middle}, {"SE", pad_high}, {"SI", pad_high}}});

    // G3 to G5, the latch: pass gate from n0 to n1, clocked feedback from n2
    spec.islands.push_back({{{"VSS", "n0"}, {"", "n1"}, {"n1", ""}, {"n0", "VDD"}},
                            {{"Pb", pad_low}, {"n2", pad_low}, {"P", pad_high}}});

    // G4 and G6, the inverters on n1
    spec.islands.push_back({{{"n2", "n2"}, {"VSS", "VDD"}, {"Q", "Q"}},
                            {{"n1", pad_high}, {"n1", pad_high}}});

    spec.routes = {{"Pb", pad_low},  {"n2", pad_low},  {"SEb", pad_middle}, {"n0", pad_middle},
                   {"SE", pad_high}, {"SI", pad_high}, {"n1", pad_high},
                   {"yp", pmos_contact_track}, {"D", nmos_contact_track},
                   {"Q", nmos_contact_track},  {"P", pmos_contact_track}};

    // n0 leaves the multiplexer on a jog under the SE pad, so its N contact needs no via.
    spec.jogs = {{"n0", 1, 4, 6, 1440}};
    spec.no_vias = {{1, 4, "n0"}};

    // Pb and P on the spine tracks, one site in from each side
    spec.pins = {{"D", Direction::input, 3},   {"SE", Direction::input, 5},
                 {"SI", Direction::input, 11}, {"Pb", Direction::input, 1},
                 {"P", Direction::input, -1},  {"Q", Direction::output, 20}};
    return compile(spec, slice).cell;
}

}  // namespace

int main(int argc, char** argv) { return generate(argc, argv, make); }
