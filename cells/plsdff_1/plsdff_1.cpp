// ----------------------------------------------------------------------------
// plsdff_1.cpp     pulse-latch bit with MUX scan, Fig. 2
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

using namespace ombre;

namespace {

Cell make(const SliceTemplate& slice) {
    RowCell row;
    row.name = "plsdff_1";

    // G1, D legs
    row.islands.push_back({{{"VSS", "yp"}, {"", "VDD"}, {"n0", "yp"}, {"", "VDD"}, {"VSS", "yp"}, {"", "VDD"}, {"n0", "yp"}},
                           {{"D", slice.middle_pad_track}, {"SEb", slice.low_pad_track}, {"SEb", slice.low_pad_track},
                            {"D", slice.middle_pad_track}, {"D", slice.middle_pad_track}, {"SEb", slice.low_pad_track}}});

    // G2, SE inverter
    row.islands.push_back({{{"SEb", "SEb"}, {"VSS", "VDD"}},
                           {{"SE", slice.middle_pad_track}}});

    // G1, SI legs
    row.islands.push_back({{{"n0", "yp"}, {"", "n0"}, {"VSS", "yp"}, {"", "n0"}, {"n0", "yp"}, {"", "n0"}, {"VSS", "yp"}},
                           {{"SE", slice.middle_pad_track}, {"SI", slice.low_pad_track}, {"SI", slice.low_pad_track},
                            {"SE", slice.middle_pad_track}, {"SE", slice.middle_pad_track}, {"SI", slice.low_pad_track}}});

    // G3 finger, G5 feedback
    row.islands.push_back({{{"VSS", "n0"}, {"", "n1"}, {"n1", ""}, {"n0", "VDD"}},
                           {{"Pb", slice.high_pad_track}, {"n2", slice.middle_pad_track}, {"P", slice.low_pad_track}}});

    // G3 fingers on split gates
    row.islands.push_back({{{"n0", "n0"}, {"n1", "n1"}, {"n0", "n0"}},
                           {{"P", slice.low_pad_track, "Pb"}, {"P", slice.low_pad_track, "Pb"}}});

    // G4 and G6 on n1. G6 has three N fingers and two P fingers, so its last gate has no P side.
    row.islands.push_back({{{"n2", "n2"}, {"VSS", "VDD"}, {"Q", "Q"}, {"VSS", "VDD"}, {"Q", "VDD"}},
                           {{"n1", slice.high_pad_track}, {"n1", slice.high_pad_track}, {"n1", slice.high_pad_track},
                            {"n1", slice.low_pad_track, ""}}});

    row.routes = {{"n0", slice.n_contact_track}, {"Q", slice.n_contact_track},
                  {"SEb", slice.low_pad_track}, {"SI", slice.low_pad_track}, {"P", slice.low_pad_track},
                  {"D", slice.middle_pad_track}, {"SE", slice.middle_pad_track}, {"n2", slice.middle_pad_track},
                  {"Pb", slice.high_pad_track},
                  {"n0", slice.p_low_track},
                  {"yp", slice.p_high_track}, {"n1", slice.p_high_track}};

    row.pins = {{"Pb", Direction::input, slice.left_spine_site}, {"D", Direction::input, 3},
                {"SE", Direction::input, 8},                     {"SI", Direction::input, 12},
                {"Q", Direction::output, -3},                    {"P", Direction::input, slice.right_spine_site}};
    return compile(row, slice).cell;
}

}  // namespace

int main(int argc, char** argv) { return generate(argc, argv, make); }
