// ----------------------------------------------------------------------------
// sizes.cpp     drawing sizes worked out from the kit's rules
// ----------------------------------------------------------------------------
#include "ombre/sizes.hpp"

#include <cmath>

namespace ombre {

namespace {

// Least length for area
Coord least_length(const RuleSet& rules, const std::string& area_rule, Coord width) {
    auto area = static_cast<Coord>(std::llround(rules.value(area_rule) * 1e6));  // um2 to nm2
    return (area + width - 1) / width;
}

}  // namespace

Coord up_to(Coord value, Coord step) { return (value + step - 1) / step * step; }

DrawingSizes::DrawingSizes(const RuleSet& rules) {
    // Contacts and Activ
    contact            = rules["Cnt_a"];
    activ_past_contact = contact / 2 + rules["Cnt_c"];
    contact_from_gate  = rules["Cnt_f"] + contact / 2;
    contact_cover      = contact / 2 + rules["M1_c1"];
    tie_implant_reach  = activ_past_contact + rules["pSD_c1"];
    island_pitch       = 2 * activ_past_contact + rules["Act_b"];

    // Gates
    gate_length     = rules["Gat_a"];
    gate_endcap     = rules["Gat_c"];
    pad_poly_half   = contact / 2 + rules["Cnt_d"];
    node_gate_pitch = up_to(gate_length / 2 + contact_from_gate, pitch_step);

    // Metal1 and Via1
    via               = rules["V1_a"];
    via_metal1_width  = via + 2 * rules["V1_c"];
    via_metal1_height = via + 2 * rules["V1_c1"];
    via_metal1_reach  = via_metal1_height / 2;
    via_metal2_reach  = via / 2 + metal2_via1_endcap;
    signal_half       = via_metal1_width / 2;
    supply_half       = rules["M1_a"] / 2;
    jog_half          = rules["M1_a"] / 2;
    metal_pitch       = 2 * signal_half + rules["M1_b"];
    pad_metal_half    = up_to((least_length(rules, "M1_d", 2 * signal_half) + 1) / 2, grid_nm);
    metal_least       = up_to(least_length(rules, "M1_d", 2 * signal_half), grid_nm);

    // Metal2
    track_half  = rules["Mn_a"] / 2;
    track_least = up_to(least_length(rules, "Mn_d", rules["Mn_a"]), grid_nm);
    pin_access  = rules["Mn_a"];

    // Decap
    decap_strip_half = contact / 2 + decap_strip_margin;
}

}  // namespace ombre
