// ----------------------------------------------------------------------------
// pgen_1.cpp     shared pulse generator for eight bits, Fig. 2
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

using namespace ombre;

namespace {

// Least that fits
constexpr int column_pitch_sites = 48;

Cell make(const SliceTemplate& slice) {
    RowCell row;
    row.name = "pgen_1";

    // G11, Pb driver
    row.islands.push_back({{{"Pb", "Pb"}, {"VSS", "VDD"}, kept_apart("Pb"), {"VSS", "VDD"}, kept_apart("Pb"), {"VSS", "VDD"},
                            kept_apart("Pb")},
                           {{"pc", slice.low_pad_track, "pre"}, {"pc", slice.low_pad_track, "pre"},
                            {"pc", slice.low_pad_track, "pre"}, {"pc", slice.low_pad_track, "pre"},
                            {"pc", slice.low_pad_track, "pre"}, {"pc", slice.low_pad_track, "CK"}}});

    // G7, CK and pre NAND
    row.islands.push_back({{{"pn", "pn"}, {"", "VDD"}, {"VSS", "pn"}, {"", "VDD"}, {"pn", "pn"}, {"", "VDD"}, {"", "pn"}, {"", "VDD"}},
                           {{"CK", slice.high_pad_track}, {"pre", slice.high_pad_track}, {"pre", slice.high_pad_track},
                            {"CK", slice.high_pad_track}, {"", slice.low_pad_track, "pre"}, {"", slice.low_pad_track, "pre"},
                            {"", slice.low_pad_track, "pre"}}});

    // Chain's first inverter, P1 over N2, N3. N3's drain contact on pre ends the island.
    row.islands.push_back({{{"VSS", "VDD"}, {"d1", "d1"}, {"VSS", "VDD"}, {"", "pre"}, {"pre", ""}},
                           {{"pc", slice.low_pad_track}, {"pc", slice.low_pad_track}, {"CK", slice.high_pad_track},
                            {"preb", slice.low_pad_track, ""}}});

    // G9, N1, second chain inverter
    row.islands.push_back({{{"preb", "preb"}, {"VSS", "VDD"}, {"pre", ""}, {"VSS", "VDD"}, {"fb", "fb"}, {"VSS", "VDD"}},
                           {{"pre", slice.high_pad_track}, {"fb", slice.low_pad_track, ""}, {"fb", slice.low_pad_track, ""},
                            {"d1", slice.high_pad_track}, {"d1", slice.high_pad_track}}});

    // G10 for the chain, G8
    row.islands.push_back({{{"pc", "pc"}, {"VSS", "VDD"}, kept_apart("pc"), {"VSS", "VDD"}, {"pc", "pc"}, {"VSS", "VDD"},
                            {"P", "P"}, {"VSS", "VDD"}, {"P", "P"}},
                           {{"pn", slice.middle_pad_track}, {"pn", slice.middle_pad_track}, {"pn", slice.middle_pad_track},
                            {"pn", slice.middle_pad_track}, {"pn", slice.middle_pad_track}, {"pn", slice.middle_pad_track},
                            {"pn", slice.middle_pad_track}, {"pn", slice.middle_pad_track}}});

    // pc, pn and Pb reach a track from each diffusion, so most of their nodes keep Metal1 clear of the pads.
    row.routes = {{"Pb", slice.n_contact_track}, {"preb", slice.n_contact_track},
                  {"pc", slice.low_pad_track},
                  {"pn", slice.middle_pad_track},
                  {"pre", slice.high_pad_track},
                  {"CK", slice.p_low_track}, {"fb", slice.p_low_track},
                  {"Pb", slice.p_high_track}, {"pn", slice.p_high_track}, {"d1", slice.p_high_track}, {"P", slice.p_high_track},
                  {"pc", slice.n_contact_track}, {"pc", slice.p_low_track}};

    // A bench probes pre by this label under a layout fault.
    row.labels = {"pre"};

    row.sites = column_pitch_sites;
    row.pins = {{"Pb", Direction::output, slice.left_spine_site}, {"CK", Direction::input, 6},
                {"P", Direction::output, slice.right_spine_site}};
    return compile(row, slice).cell;
}

}  // namespace

int main(int argc, char** argv) { return generate(argc, argv, make); }
