// ----------------------------------------------------------------------------
// slice.cpp     the slice template of an OmbreSite row
// ----------------------------------------------------------------------------
#include "ombre/slice.hpp"

namespace ombre {

SliceTemplate::SliceTemplate(const RuleSet& kit) : rules(kit), sizes(kit) {
    auto must_hold = [](bool holds, const std::string& rule) {
        if (!holds) throw Error("the slice template breaks " + rule);
    };
    Coord contact = sizes.contact, inset = kit["Cnt_c"];

    // Well and implant edges
    must_hold(nwell_top - (height + sizes.activ_past_contact) >= kit["NW_e"], "NW.e over the ntap under VDD");
    must_hold(nmos_top + kit["NW_d"] <= nwell_bottom, "NW.d between N Activ and NWell");
    must_hold(pmos_bottom - kit["NW_c"] >= nwell_bottom, "NW.c around P Activ");
    must_hold(psd_top - pmos_top >= kit["pSD_i"], "pSD.i above the PFET gates");
    must_hold(pmos_bottom - psd_bottom >= kit["pSD_i"], "pSD.i below the PFET gates");
    must_hold(psd_bottom - nmos_top >= kit["pSD_j"], "pSD.j above the NFET gates");
    must_hold(nmos_bottom - sizes.tie_implant_reach >= kit["pSD_j"], "pSD.j from a neighbour's ptap implant");
    must_hold(2 * side_margin >= kit["Act_b"], "Act.b across a cell side");

    // Contacts level with tracks
    nmos_contacts = {(nmos_bottom + nmos_top) / 2};
    pmos_contacts = {tracks.at(p_low_track), tracks.at(p_high_track)};
    must_hold(nmos_contacts[0] - contact / 2 - inset >= nmos_bottom, "Cnt.c on N Activ");
    must_hold(pmos_contacts[0] - contact / 2 - inset >= pmos_bottom, "Cnt.c on P Activ");
    must_hold(pmos_contacts[1] + contact / 2 + inset <= pmos_top, "Cnt.c on P Activ");
    must_hold(pmos_contacts[1] - pmos_contacts[0] - contact >= kit["Cnt_b"], "Cnt.b on P Activ");

    // Metal2 tracks
    Coord low_pad = tracks.at(low_pad_track), high_pad = tracks.at(high_pad_track);
    for (std::size_t index = 1; index < tracks.size(); ++index)
        must_hold(tracks[index] - tracks[index - 1] - kit["Mn_a"] >= kit["Mn_b"], "M2.b between tracks");
    must_hold(low_pad - sizes.pad_poly_half - nmos_top >= kit["Gat_d"], "Gat.d under the lowest pad");
    must_hold(low_pad - contact / 2 - nmos_top >= kit["Cnt_e"], "Cnt.e under the lowest pad");
    must_hold(pmos_bottom - (high_pad + contact / 2) >= kit["Cnt_e"], "Cnt.e over the highest pad");
    must_hold(high_pad - low_pad - 2 * sizes.pad_poly_half >= kit["Gat_b"], "Gat.b between the two pads of a split gate");

    spine_keepout = site_width + spine_width / 2 + kit["Mn_b"];
}

Coord SliceTemplate::pin_x(int site_offset, Coord cell_width) const {
    Coord x = site_offset * site_width;
    return site_offset >= 0 ? x : cell_width + x;
}

void draw_frame(Cell& cell, const SliceTemplate& slice, bool implant) {
    Coord width = cell.width;
    Box vss{0, -slice.rail_half, width, slice.rail_half};
    Box vdd{0, slice.height - slice.rail_half, width, slice.height + slice.rail_half};
    cell.add("Metal1.drawing", vss);
    cell.add("Metal1.drawing", vdd);
    cell.add("NWell.drawing", {0, slice.nwell_bottom, width, slice.nwell_top});
    if (implant) cell.add("pSD.drawing", {0, slice.psd_bottom, width, slice.psd_top});
    cell.add("prBoundary.boundary", {0, 0, width, slice.height});

    // Rail pins
    cell.add("Metal1.pin", vss);
    cell.add("Metal1.pin", vdd);
    cell.label("Metal1.text", "VSS", width / 2, 0);
    cell.label("Metal1.text", "VDD", width / 2, slice.height);
    cell.pin("VDD", Direction::inout, Use::power, "Metal1").boxes.push_back(vdd);
    cell.pin("VSS", Direction::inout, Use::ground, "Metal1").boxes.push_back(vss);
}

Cell slice_cell(const SliceTemplate& slice, const std::string& name, int sites) {
    Cell cell;
    cell.name = name;
    cell.site = slice.site_name;
    cell.width = sites * slice.site_width;
    cell.height = slice.height;
    draw_frame(cell, slice);
    return cell;
}

// ============================================================================
// Decap
// ============================================================================

void draw_decap(Cell& cell, const SliceTemplate& slice, Coord gate_left, Coord gate_right) {
    const DrawingSizes& size = slice.sizes;
    Coord contact = size.contact;
    Coord middle = (gate_left + gate_right) / 2;
    Coord left = gate_left - size.contact_from_gate, right = gate_right + size.contact_from_gate;
    Coord activ_left = left - size.activ_past_contact, activ_right = right + size.activ_past_contact;
    if (activ_left < slice.side_margin || activ_right > cell.width - slice.side_margin)
        throw Error(cell.name + ": the decap reaches past the side margin");
    cell.add("Activ.drawing", {activ_left, slice.nmos_bottom, activ_right, slice.nmos_top});
    cell.add("Activ.drawing", {activ_left, slice.pmos_bottom, activ_right, slice.pmos_top});

    // Split gates and pads
    Coord low_pad = slice.tracks.at(slice.low_pad_track), high_pad = slice.tracks.at(slice.high_pad_track);
    cell.add("GatPoly.drawing", {gate_left, slice.nmos_bottom - size.gate_endcap, gate_right, low_pad + size.pad_poly_half});
    cell.add("GatPoly.drawing", {gate_left, high_pad - size.pad_poly_half, gate_right, slice.pmos_top + size.gate_endcap});
    cell.add("Cont.drawing", centred(middle, low_pad, contact, contact));
    cell.add("Cont.drawing", centred(middle, high_pad, contact, contact));
    for (Coord x : {left, right}) {
        for (Coord y : slice.nmos_contacts) cell.add("Cont.drawing", centred(x, y, contact, contact));
        for (Coord y : slice.pmos_contacts) cell.add("Cont.drawing", centred(x, y, contact, contact));
    }

    // Rail strips to gates
    Coord strip = contact / 2, strip_half = size.decap_strip_half;
    Coord n_top = slice.nmos_contacts.back() + size.contact_cover;
    Coord p_bottom = slice.pmos_contacts.front() - size.contact_cover;
    cell.add("Metal1.drawing", {left - strip, low_pad - strip_half, left + strip, slice.height});
    cell.add("Metal1.drawing", {left - strip, 0, left + strip, n_top});
    cell.add("Metal1.drawing", {right - strip, 0, right + strip, high_pad + strip_half});
    cell.add("Metal1.drawing", {right - strip, p_bottom, right + strip, slice.height});
    cell.add("Metal1.drawing", {left - strip, low_pad - strip_half, middle + size.contact_cover, low_pad + strip_half});
    cell.add("Metal1.drawing", {middle - size.contact_cover, high_pad - strip_half, right + strip, high_pad + strip_half});
}

}  // namespace ombre
