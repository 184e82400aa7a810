// ----------------------------------------------------------------------------
// pgen_1.cpp     shared pulse generator for eight bits, Fig. 2
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

using namespace ombre;

namespace {

// Metal2 track indices
constexpr int nmos_contact_track = 1;
constexpr int pad_low            = 2;
constexpr int pad_middle         = 3;
constexpr int pad_high           = 4;
constexpr int pmos_low_track     = 5;
constexpr int pmos_contact_track = 6;

Cell make(const SliceTemplate& slice) {
    RowCell spec;
    spec.name = "pgen_1";

    // G11, the Pb driver: six N fingers on pc, five P fingers on pre and one on CK
    spec.islands.push_back({{{"Pb", "Pb"}, {"VSS", "VDD"}, {"Pb", "Pb"}, {"VSS", "VDD"}, {"Pb", "Pb"}, {"VSS", "VDD"}, {"Pb", "Pb"}},
                            {{"pc", pad_low, "pre"}, {"pc", pad_low, "pre"}, {"pc", pad_low, "pre"},
                             {"pc", pad_low, "pre"}, {"pc", pad_low, "pre"}, {"pc", pad_low, "CK"}}});

    // G7, NAND of CK and pre: two N legs, two P fingers on CK and five on pre, the last three P-only
    spec.islands.push_back({{{"pn", "pn"}, {"", "VDD"}, {"VSS", "pn"}, {"", "VDD"}, {"pn", "pn"}, {"", "VDD"}, {"", "pn"}, {"", "VDD"}},
                            {{"CK", pad_high}, {"pre", pad_high}, {"pre", pad_high}, {"CK", pad_high},
                             {"", pad_low, "pre"}, {"", pad_low, "pre"}, {"", pad_low, "pre"}}});

    // The chain's first inverter on two fingers, P1 over N2, then N3, whose drain contact on pre ends the island
    spec.islands.push_back({{{"VSS", "VDD"}, {"d1", "d1"}, {"VSS", "VDD"}, {"", "pre"}, {"pre", ""}},
                            {{"pc", pad_low}, {"pc", pad_low}, {"CK", pad_high}, {"preb", pad_low, ""}}});

    // G9, then N1 on N-only split gates, then the chain's second inverter on two fingers
    spec.islands.push_back({{{"preb", "preb"}, {"VSS", "VDD"}, {"pre", ""}, {"VSS", "VDD"}, {"fb", "fb"}, {"VSS", "VDD"}},
                            {{"pre", pad_high}, {"fb", pad_low, ""}, {"fb", pad_low, ""}, {"d1", pad_high}, {"d1", pad_high}}});

    // G10, the copy of G8 that feeds the chain, on five fingers, then G8, the P driver
    spec.islands.push_back({{{"pc", "pc"}, {"VSS", "VDD"}, {"pc", "pc"}, {"VSS", "VDD"}, {"pc", "pc"}, {"VSS", "VDD"}, {"P", "P"}, {"VSS", "VDD"}, {"P", "P"}},
                            {{"pn", pad_middle}, {"pn", pad_middle}, {"pn", pad_middle}, {"pn", pad_middle}, {"pn", pad_middle},
                             {"pn", pad_middle}, {"pn", pad_middle}, {"pn", pad_middle}}});

    // pc, pn and Pb reach a track from each diffusion, so most of their nodes keep Metal1 clear of the pads
    spec.routes = {{"Pb", nmos_contact_track}, {"preb", nmos_contact_track},
                   {"pc", pad_low},
                   {"pn", pad_middle},
                   {"pre", pad_high},
                   {"CK", pmos_low_track}, {"fb", pmos_low_track},
                   {"Pb", pmos_contact_track}, {"pn", pmos_contact_track}, {"d1", pmos_contact_track}, {"P", pmos_contact_track},
                   {"pc", nmos_contact_track}, {"pc", pmos_low_track}};
    spec.apart = {{0, 4}, {0, 8}, {0, 12}, {4, 4}};

    // The precharge node carries a label, so a bench can probe it under a layout fault.
    spec.labels = {"pre"};

    // The least that fits, which sets the column pitch
    spec.sites = 48;

    // Pb and P on the spine tracks, one site in from each side
    spec.pins = {{"Pb", Direction::output, 1}, {"CK", Direction::input, 6}, {"P", Direction::output, -1}};
    return compile(spec, slice).cell;
}

}  // namespace

int main(int argc, char** argv) { return generate(argc, argv, make); }
