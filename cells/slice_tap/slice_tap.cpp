// ----------------------------------------------------------------------------
// slice_tap.cpp     well ties and decap closing each slice
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

using namespace ombre;

namespace {

Cell make(const Template& plan) {
    const RuleSet& rule = plan.rules;
    Cell cell;
    cell.name = "slice_tap";
    cell.site = "OmbreSite";
    cell.width = 4 * plan.site_width;
    cell.height = plan.height;
    draw_frame(cell, plan);

    Coord contact = rule["Cnt_a"], inset = rule["Cnt_c"];
    Coord middle = cell.width / 2;
    std::vector<Coord> tie_contacts = {middle - plan.site_width, middle, middle + plan.site_width};

    // Ties under the rails
    Coord tie_half = 150;
    Coord tie_left = tie_contacts.front() - contact / 2 - inset, tie_right = tie_contacts.back() + contact / 2 + inset;
    if (tie_left < rule["NW_e"]) throw Error("slice_tap: the ntap sits too near the NWell edge for NW.e");
    cell.add("Activ.drawing", {tie_left, plan.height - tie_half, tie_right, plan.height + tie_half});
    cell.add("Activ.drawing", {tie_left, -tie_half, tie_right, tie_half});
    cell.add("pSD.drawing", {tie_left - rule["pSD_c1"], -tie_half - rule["pSD_c1"], tie_right + rule["pSD_c1"], tie_half + rule["pSD_c1"]});
    for (Coord x : tie_contacts) {
        cell.add("Cont.drawing", centred(x, plan.height, contact, contact));
        cell.add("Cont.drawing", centred(x, 0, contact, contact));
    }

    // Decap fingers: NMOS with its gate on VDD, PMOS with its gate on VSS
    Coord length = 500;
    Coord gate_left = middle - length / 2, gate_right = middle + length / 2;
    Coord left = gate_left - rule["Cnt_f"] - contact / 2, right = gate_right + rule["Cnt_f"] + contact / 2;
    Coord activ_left = left - contact / 2 - inset, activ_right = right + contact / 2 + inset;
    cell.add("Activ.drawing", {activ_left, plan.nmos_bottom, activ_right, plan.nmos_top});
    cell.add("Activ.drawing", {activ_left, plan.pmos_bottom, activ_right, plan.pmos_top});

    Coord low_pad = plan.tracks[2], high_pad = plan.tracks[4];
    Coord pad_poly = contact / 2 + rule["Cnt_d"];
    cell.add("GatPoly.drawing", {gate_left, plan.nmos_bottom - rule["Gat_c"], gate_right, low_pad + pad_poly});
    cell.add("GatPoly.drawing", {gate_left, high_pad - pad_poly, gate_right, plan.pmos_top + rule["Gat_c"]});
    cell.add("Cont.drawing", centred(middle, low_pad, contact, contact));
    cell.add("Cont.drawing", centred(middle, high_pad, contact, contact));

    for (Coord x : {left, right}) {
        for (Coord y : plan.nmos_contacts) cell.add("Cont.drawing", centred(x, y, contact, contact));
        for (Coord y : plan.pmos_contacts) cell.add("Cont.drawing", centred(x, y, contact, contact));
    }

    // VDD strip down to the NMOS gate, VSS strip up to the PMOS gate
    Coord strip = contact / 2, cap = rule["M1_c1"];
    Coord n_top = plan.nmos_contacts.back() + contact / 2 + cap;
    Coord p_bottom = plan.pmos_contacts.front() - contact / 2 - cap;
    cell.add("Metal1.drawing", {left - strip, low_pad - contact / 2 - 20, left + strip, plan.height});
    cell.add("Metal1.drawing", {left - strip, 0, left + strip, n_top});
    cell.add("Metal1.drawing", {right - strip, 0, right + strip, high_pad + contact / 2 + 20});
    cell.add("Metal1.drawing", {right - strip, p_bottom, right + strip, plan.height});
    cell.add("Metal1.drawing", {left - strip, low_pad - contact / 2 - 20, middle + contact / 2 + cap, low_pad + contact / 2 + 20});
    cell.add("Metal1.drawing", {middle - contact / 2 - cap, high_pad - contact / 2 - 20, right + strip, high_pad + contact / 2 + 20});
    return cell;
}

}  // namespace

int main(int argc, char** argv) { return generate(argc, argv, make); }
