// ----------------------------------------------------------------------------
// slice.hpp     the slice template of an OmbreSite row
// ----------------------------------------------------------------------------
#pragma once

#include "ombre/sizes.hpp"

namespace ombre {

// The constructor holds each edge to the rule it serves, so a kit whose rules
// have moved is refused before anything is drawn.
struct SliceTemplate {
    explicit SliceTemplate(const RuleSet& rules);

    // Site and rails
    std::string site_name = "OmbreSite";
    Coord site_width      = 480;
    Coord height          = 3840;
    Coord rail_half       = 220;

    // Well and implant
    Coord nwell_bottom = 1810;
    Coord nwell_top    = 4230;
    Coord psd_bottom   = 1820;
    Coord psd_top      = 3660;

    // N Activ starts pSD.j above the pSD that a ptap in the row below reaches
    // across the VSS edge.
    Coord nmos_bottom = 480;
    Coord nmos_top    = 1060;
    Coord pmos_bottom = 2460;
    Coord pmos_top    = 3360;

    Coord side_margin = 120;   // half of Act.b or more

    // Tracks by role, bottom up
    enum Track : int {
        n_outer_track,          // below N contacts
        n_contact_track,        // N contacts
        low_pad_track,
        middle_pad_track,
        high_pad_track,
        p_low_track,            // lower P contacts
        p_high_track,           // upper P contacts
        p_outer_track,
    };
    std::vector<Coord> tracks = {360, 770, 1340, 1750, 2160, 2700, 3110, 3520};
    bool is_pad_track(int track) const { return track >= low_pad_track && track <= high_pad_track; }

    // Contact centres
    std::vector<Coord> nmos_contacts;
    std::vector<Coord> pmos_contacts;

    // Tiler spines
    static constexpr int left_spine_site  = 1;
    static constexpr int right_spine_site = -1;
    Coord spine_width   = 260;
    Coord spine_keepout = 0;     // other nets' Metal2

    // Negative from the right
    Coord pin_x(int site_offset, Coord cell_width) const;

    // Before the spine shift
    Coord first_node_x = 2 * site_width;

    const RuleSet& rules;
    DrawingSizes sizes;
};

// Rails, wells, implant and outline
void draw_frame(Cell& cell, const SliceTemplate& slice, bool implant = true);

// Framed cell of whole sites
Cell slice_cell(const SliceTemplate& slice, const std::string& name, int sites);

// VDD-gated NMOS, VSS-gated PMOS
void draw_decap(Cell& cell, const SliceTemplate& slice, Coord gate_left, Coord gate_right);

}  // namespace ombre
