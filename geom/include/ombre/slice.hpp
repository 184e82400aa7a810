// ----------------------------------------------------------------------------
// slice.hpp     the slice template of an OmbreSite row
// ----------------------------------------------------------------------------
#pragma once

#include "ombre/geom.hpp"

namespace ombre {

// Vertical layout of an OmbreSite row, in nanometres from the VSS edge. Every
// cell on the site shares the fixed numbers below, so abutted cells meet with
// their rails, wells and implant flush. The sizes at the end come from the
// kit's rule values. The constructor checks each fixed edge against the rule
// it serves and throws if one breaks, so a kit whose rules have moved is
// refused before anything is drawn.
struct SliceTemplate {
    explicit SliceTemplate(const RuleSet& rules);

    std::string site_name = "OmbreSite";
    Coord site_width = 480;
    Coord height     = 3840;
    Coord rail_half  = 220;

    Coord nwell_bottom = 1810;
    Coord nwell_top    = 4230;
    Coord psd_bottom   = 1820;
    Coord psd_top      = 3660;

    // N Activ starts pSD.j above the pSD of a ptap in the row below, which
    // reaches tie_implant_reach across the VSS edge.
    Coord nmos_bottom = 480;
    Coord nmos_top    = 1060;
    Coord pmos_bottom = 2460;
    Coord pmos_top    = 3360;

    Coord side_margin = 120;   // Activ from a cell side, so two cells keep Act.b
    Coord spine_width = 260;   // Metal2 of the tiler's P and Pb spines on the pin tracks at the cell sides

    // Metal2 track centres, bottom up: tracks 0 and 1 on the N side (1 level
    // with the N contacts), the pad tracks 2 to 4 between the diffusions, and
    // tracks 5 to 7 on the P side (5 and 6 level with the P contacts).
    std::vector<Coord> tracks = {360, 770, 1340, 1750, 2160, 2700, 3110, 3520};
    std::vector<Coord> nmos_contacts;   // contact centres on N Activ
    std::vector<Coord> pmos_contacts;   // contact centres on P Activ

    // Sizes from the rules
    Coord tie_half = 0;            // half height of a tie's Activ on its rail: Cnt.a / 2 + Cnt.c
    Coord tie_implant_reach = 0;   // a ptap's pSD past the VSS edge: tie_half + pSD.c1
    Coord pad_poly_half = 0;       // half side of a gate's poly pad around its contact: Cnt.a / 2 + Cnt.d

    // x of a pin access given in whole sites: from the left edge when 0 or
    // more, from the right edge when negative (-1 is one site in from it).
    Coord pin_x(int site_offset, Coord cell_width) const;
    bool is_pad_track(int track) const;   // a track where a gate's poly pad may sit
    int low_pad_track() const { return 2; }
    int high_pad_track() const { return 4; }

    const RuleSet& rules;
};

// Rails, wells, implant and outline of a cell of the given width.
void draw_frame(Cell& cell, const SliceTemplate& slice, bool implant = true);

// MOS decap between two contact columns: an NMOS finger with its gate on VDD
// and a PMOS finger with its gate on VSS, both with the gate from gate_left to
// gate_right. The N gate's pad sits on the lowest pad track and the P gate's
// on the highest.
void draw_decap(Cell& cell, const SliceTemplate& slice, Coord gate_left, Coord gate_right);

}  // namespace ombre
