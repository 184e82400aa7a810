// ----------------------------------------------------------------------------
// slice_tap.cpp     well ties and decap closing each slice
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

using namespace ombre;

namespace {

constexpr Coord decap_length = 500;   // gate length of both decap fingers
constexpr Coord strip_margin = 20;    // Metal1 of a pad strip past its pad contact, above and below

Cell make(const SliceTemplate& slice) {
    const RuleSet& rule = slice.rules;
    Cell cell;
    cell.name = "slice_tap";
    cell.site = slice.site_name;
    cell.width = 4 * slice.site_width;
    cell.height = slice.height;
    draw_frame(cell, slice);

    Coord contact = rule["Cnt_a"], inset = rule["Cnt_c"];
    Coord middle = cell.width / 2;
    std::vector<Coord> tie_contacts = {middle - slice.site_width, middle, middle + slice.site_width};

    // Ties under the rails. Each reaches NW.e from a side, which keeps NW.e where
    // the tap ends a row, and makes the ties of two taps in neighbouring rows at
    // any offset of whole sites either merge or keep Act.b and pSD.b.
    Coord tie_half = slice.tie_half;
    Coord tie_left = rule["NW_e"], tie_right = cell.width - rule["NW_e"];
    if (tie_contacts.front() - contact / 2 - inset < tie_left)
        throw Error("slice_tap: the tie contacts reach past the ties");
    cell.add("Activ.drawing", {tie_left, slice.height - tie_half, tie_right, slice.height + tie_half});
    cell.add("Activ.drawing", {tie_left, -tie_half, tie_right, tie_half});
    cell.add("pSD.drawing", {tie_left - rule["pSD_c1"], -tie_half - rule["pSD_c1"], tie_right + rule["pSD_c1"], tie_half + rule["pSD_c1"]});
    for (Coord x : tie_contacts) {
        cell.add("Cont.drawing", centred(x, slice.height, contact, contact));
        cell.add("Cont.drawing", centred(x, 0, contact, contact));
    }

    // Decap fingers: NMOS with its gate on VDD, PMOS with its gate on VSS
    Coord length = decap_length;
    Coord gate_left = middle - length / 2, gate_right = middle + length / 2;
    Coord left = gate_left - rule["Cnt_f"] - contact / 2, right = gate_right + rule["Cnt_f"] + contact / 2;
    Coord activ_left = left - contact / 2 - inset, activ_right = right + contact / 2 + inset;
    cell.add("Activ.drawing", {activ_left, slice.nmos_bottom, activ_right, slice.nmos_top});
    cell.add("Activ.drawing", {activ_left, slice.pmos_bottom, activ_right, slice.pmos_top});

    Coord low_pad = slice.tracks[2], high_pad = slice.tracks[4];
    Coord pad_poly = slice.pad_poly_half;
    cell.add("GatPoly.drawing", {gate_left, slice.nmos_bottom - rule["Gat_c"], gate_right, low_pad + pad_poly});
    cell.add("GatPoly.drawing", {gate_left, high_pad - pad_poly, gate_right, slice.pmos_top + rule["Gat_c"]});
    cell.add("Cont.drawing", centred(middle, low_pad, contact, contact));
    cell.add("Cont.drawing", centred(middle, high_pad, contact, contact));

    for (Coord x : {left, right}) {
        for (Coord y : slice.nmos_contacts) cell.add("Cont.drawing", centred(x, y, contact, contact));
        for (Coord y : slice.pmos_contacts) cell.add("Cont.drawing", centred(x, y, contact, contact));
    }

    // VDD strip down to the NMOS gate, VSS strip up to the PMOS gate
    Coord strip = contact / 2, cap = rule["M1_c1"];
    Coord n_top = slice.nmos_contacts.back() + contact / 2 + cap;
    Coord p_bottom = slice.pmos_contacts.front() - contact / 2 - cap;
    cell.add("Metal1.drawing", {left - strip, low_pad - contact / 2 - strip_margin, left + strip, slice.height});
    cell.add("Metal1.drawing", {left - strip, 0, left + strip, n_top});
    cell.add("Metal1.drawing", {right - strip, 0, right + strip, high_pad + contact / 2 + strip_margin});
    cell.add("Metal1.drawing", {right - strip, p_bottom, right + strip, slice.height});
    cell.add("Metal1.drawing", {left - strip, low_pad - contact / 2 - strip_margin, middle + contact / 2 + cap, low_pad + contact / 2 + strip_margin});
    cell.add("Metal1.drawing", {middle - contact / 2 - cap, high_pad - contact / 2 - strip_margin, right + strip, high_pad + contact / 2 + strip_margin});
    return cell;
}

}  // namespace

int main(int argc, char** argv) { return generate(argc, argv, make); }
