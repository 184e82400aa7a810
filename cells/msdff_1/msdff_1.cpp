// ----------------------------------------------------------------------------
// msdff_1.cpp     master-slave bit with MUX scan, Fig. 1
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

using namespace ombre;

namespace {

Cell make(const SliceTemplate& slice) {
    RowCell row;
    row.name = "msdff_1";

    // G1, D leg
    row.islands.push_back({{{"VSS", "zp"}, {"", "yp"}, {"k", "zp"}},
                           {{"SEb", slice.low_pad_track}, {"D", slice.middle_pad_track}}});

    // SE inverter, SI leg, G6
    row.islands.push_back({{{"SEb", "SEb"}, {"VSS", "VDD"}, {"", "yp"}, {"k", "VDD"}, {"m0", ""}, {"", "m0"}, {"VSS", "zp"}},
                           {{"SE", slice.middle_pad_track}, {"SE", slice.middle_pad_track}, {"SI", slice.low_pad_track},
                            {"ckb", slice.high_pad_track}, {"m1", slice.low_pad_track}, {"CK", slice.low_pad_track}}});

    // G2, G3 in two legs a side, G8. The split gates pair the clock device of
    // one stack with the data or clock device of another.
    row.islands.push_back({{{"m1", "m1"}, {"VSS", "VDD"}, {"", ""}, {"s0", "s0"}, {"", ""}, {"VSS", "VDD"}, {"", ""}, {"s0", "s0"}},
                           {{"m0", slice.high_pad_track}, {"m1", slice.low_pad_track}, {"CK", slice.low_pad_track, "ckb"},
                            {"CK", slice.low_pad_track}, {"m1", slice.low_pad_track, "s1"}, {"s1", slice.low_pad_track, "m1"},
                            {"ckb", slice.high_pad_track}}});

    // G7, output inverter, CK inverter. The CK inverter comes last so that CK's
    // Metal2 may run on to the right spine.
    row.islands.push_back({{{"s1", "s1"}, {"VSS", "VDD"}, {"Q", "Q"}, {"VSS", "VDD"}, {"ckb", "ckb"}, {"VSS", "VDD"}},
                           {{"s0", slice.middle_pad_track}, {"s0", slice.middle_pad_track}, {"s0", slice.middle_pad_track},
                            {"CK", slice.low_pad_track}, {"CK", slice.low_pad_track}}});

    // m1 and s1 meet split gates from below and from above, so each takes a
    // low and a high track, joined at its inverter's output.
    row.routes = {{"k", slice.n_contact_track}, {"m1", slice.n_contact_track},
                  {"s1", slice.n_contact_track}, {"Q", slice.n_contact_track},
                  {"SEb", slice.low_pad_track}, {"SI", slice.low_pad_track}, {"CK", slice.low_pad_track},
                  {"D", slice.middle_pad_track}, {"SE", slice.middle_pad_track}, {"s0", slice.middle_pad_track},
                  {"m0", slice.high_pad_track}, {"s1", slice.high_pad_track},
                  {"zp", slice.p_low_track}, {"m1", slice.p_low_track},
                  {"yp", slice.p_high_track}, {"ckb", slice.p_high_track}};

    row.pins = {{"D", Direction::input, 4},   {"SE", Direction::input, 7}, {"SI", Direction::input, 8},
                {"Q", Direction::output, -5}, {"CK", Direction::input, slice.right_spine_site}};
    return compile(row, slice).cell;
}

}  // namespace

int main(int argc, char** argv) { return generate(argc, argv, make); }
