// ----------------------------------------------------------------------------
// sizes.hpp     drawing sizes worked out from the kit's rules
// ----------------------------------------------------------------------------
#pragma once

#include "ombre/geom.hpp"

namespace ombre {

// M2.c1, the Metal2 endcap over Via1. The kit's deck checks 0.05 um, but
// sg13g2_tech_default.json does not list it.
constexpr Coord metal2_via1_endcap = 50;

// Node-to-gate pitches round up to whole 10 nm, so the columns of a cell stay
// on a 10 nm grid when the first one is.
constexpr Coord pitch_step = 10;

// Metal1 strips on decap pads stand 20 nm past their contacts, which makes them
// 0.20 um tall, above M1.a.
constexpr Coord decap_strip_margin = 20;

Coord up_to(Coord value, Coord step);

struct DrawingSizes {
    explicit DrawingSizes(const RuleSet& rules);

    // Contacts and Activ
    Coord contact;               // Cnt.a
    Coord activ_past_contact;    // Cnt.a / 2 + Cnt.c
    Coord contact_from_gate;     // Cnt.f + Cnt.a / 2
    Coord contact_cover;         // Cnt.a / 2 + M1.c1
    Coord tie_implant_reach;     // ptap pSD past VSS
    Coord island_pitch;          // Act.b between two islands

    // Gates
    Coord gate_length;           // Gat.a
    Coord gate_endcap;           // Gat.c
    Coord pad_poly_half;         // Cnt.a / 2 + Cnt.d
    Coord node_gate_pitch;       // poly Cnt.f from contacts

    // Metal1 and Via1
    Coord via;                   // V1.a
    Coord via_metal1_width;      // V1.a + 2 V1.c
    Coord via_metal1_height;     // V1.a + 2 V1.c1
    Coord via_metal1_reach;      // along the column
    Coord via_metal2_reach;      // along the track
    Coord signal_half;           // half a via's Metal1
    Coord supply_half;           // M1.a / 2
    Coord jog_half;              // M1.a / 2
    Coord metal_pitch;           // Metal1 side by side
    Coord pad_metal_half;        // lone pad keeps M1.d
    Coord metal_least;           // column keeps M1.d

    // Metal2
    Coord track_half;            // Mn.a / 2
    Coord track_least;           // keeps Mn.d
    Coord pin_access;            // Mn.a square

    // Decap
    Coord decap_strip_half;      // Metal1 across a pad
    Coord tap_decap_length = 500;  // slice_tap fingers
};

}  // namespace ombre
