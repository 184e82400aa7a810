// ----------------------------------------------------------------------------
// msdff_1.cpp     master-slave bit with MUX scan, Fig. 1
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
    spec.name = "msdff_1";

    // G1, D leg: SEb and D in series to k, D and SEb in parallel from yp to zp
    spec.islands.push_back({{{"VSS", "zp"}, {"", "yp"}, {"k", "zp"}},
                            {{"SEb", pad_low}, {"D", pad_middle}}});

    // SE inverter, G1's SI leg and clock devices, and G6 on m0
    spec.islands.push_back({{{"SEb", "SEb"}, {"VSS", "VDD"}, {"", "yp"}, {"k", "VDD"}, {"m0", ""}, {"", "m0"}, {"VSS", "zp"}},
                            {{"SE", pad_middle}, {"SE", pad_middle}, {"SI", pad_low}, {"ckb", pad_high}, {"m1", pad_low}, {"CK", pad_low}}});

    // G2, then G3 in two legs on each side, and G8. The split gates pair the
    // clock device of one stack with the data or clock device of another.
    spec.islands.push_back({{{"m1", "m1"}, {"VSS", "VDD"}, {"", ""}, {"s0", "s0"}, {"", ""}, {"VSS", "VDD"}, {"", ""}, {"s0", "s0"}},
                            {{"m0", pad_high}, {"m1", pad_low}, {"CK", pad_low, "ckb"}, {"CK", pad_low},
                             {"m1", pad_low, "s1"}, {"s1", pad_low, "m1"}, {"ckb", pad_high}}});

    // G7, the output inverter in two fingers, and the CK inverter last, so the
    // cell ends on CK, whose Metal2 may run to the right spine
    spec.islands.push_back({{{"s1", "s1"}, {"VSS", "VDD"}, {"Q", "Q"}, {"VSS", "VDD"}, {"ckb", "ckb"}, {"VSS", "VDD"}},
                            {{"s0", pad_middle}, {"s0", pad_middle}, {"s0", pad_middle}, {"CK", pad_low}, {"CK", pad_low}}});

    // m1 and s1 meet split gates from below and from above, so each takes a
    // low and a high track, joined at its inverter's output.
    spec.routes = {{"k", nmos_contact_track}, {"m1", nmos_contact_track}, {"s1", nmos_contact_track}, {"Q", nmos_contact_track},
                   {"SEb", pad_low}, {"SI", pad_low}, {"CK", pad_low},
                   {"D", pad_middle}, {"SE", pad_middle}, {"s0", pad_middle},
                   {"m0", pad_high}, {"s1", pad_high},
                   {"zp", pmos_low_track}, {"m1", pmos_low_track},
                   {"yp", pmos_contact_track}, {"ckb", pmos_contact_track}};

    // CK on the right spine track, one site in from the right side
    spec.pins = {{"D", Direction::input, 4},  {"SE", Direction::input, 7}, {"SI", Direction::input, 8},
                 {"Q", Direction::output, -5}, {"CK", Direction::input, -1}};
    return compile(spec, slice).cell;
}

}  // namespace

int main(int argc, char** argv) { return generate(argc, argv, make); }
