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
constexpr int pmos_low_track     = 5;   // level with the lower P contacts
constexpr int pmos_contact_track = 6;   // level with the upper P contacts

Cell make(const SliceTemplate& slice) {
    RowCell spec;
    spec.name = "plsdff_1";

    // G1, D legs: three D and SEb stacks to n0, D and SEb in parallel from yp to VDD
    spec.islands.push_back({{{"VSS", "yp"}, {"", "VDD"}, {"n0", "yp"}, {"", "VDD"}, {"VSS", "yp"}, {"", "VDD"}, {"n0", "yp"}},
                            {{"D", pad_middle}, {"SEb", pad_low}, {"SEb", pad_low}, {"D", pad_middle}, {"D", pad_middle}, {"SEb", pad_low}}});

    // G2, the SE inverter
    spec.islands.push_back({{{"SEb", "SEb"}, {"VSS", "VDD"}},
                            {{"SE", pad_middle}}});

    // G1, SI legs: three SE and SI stacks to n0, SE and SI in parallel from yp to n0
    spec.islands.push_back({{{"n0", "yp"}, {"", "n0"}, {"VSS", "yp"}, {"", "n0"}, {"n0", "yp"}, {"", "n0"}, {"VSS", "yp"}},
                            {{"SE", pad_middle}, {"SI", pad_low}, {"SI", pad_low}, {"SE", pad_middle}, {"SE", pad_middle}, {"SI", pad_low}}});

    // G3 and G5: one pass-gate finger, and the clocked feedback from n2
    spec.islands.push_back({{{"VSS", "n0"}, {"", "n1"}, {"n1", ""}, {"n0", "VDD"}},
                            {{"Pb", pad_high}, {"n2", pad_middle}, {"P", pad_low}}});

    // G3: two more pass-gate fingers on split gates, P on the N side and Pb on the P side
    spec.islands.push_back({{{"n0", "n0"}, {"n1", "n1"}, {"n0", "n0"}},
                            {{"P", pad_low, "Pb"}, {"P", pad_low, "Pb"}}});

    // G4 and G6 on n1: G6 has three N fingers and two P fingers, so its last gate has no P side
    spec.islands.push_back({{{"n2", "n2"}, {"VSS", "VDD"}, {"Q", "Q"}, {"VSS", "VDD"}, {"Q", "VDD"}},
                            {{"n1", pad_high}, {"n1", pad_high}, {"n1", pad_high}, {"n1", pad_low, ""}}});

    spec.routes = {{"n0", nmos_contact_track}, {"Q", nmos_contact_track},
                   {"SEb", pad_low}, {"SI", pad_low}, {"P", pad_low},
                   {"D", pad_middle}, {"SE", pad_middle}, {"n2", pad_middle},
                   {"Pb", pad_high},
                   {"n0", pmos_low_track},
                   {"yp", pmos_contact_track}, {"n1", pmos_contact_track}};

    // Pb and P on the spine tracks, one site in from each side
    spec.pins = {{"Pb", Direction::input, 1}, {"D", Direction::input, 3},   {"SE", Direction::input, 8},
                 {"SI", Direction::input, 12}, {"Q", Direction::output, -3}, {"P", Direction::input, -1}};
    return compile(spec, slice).cell;
}

}  // namespace

int main(int argc, char** argv) { return generate(argc, argv, make); }
