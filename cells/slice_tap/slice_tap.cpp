// ----------------------------------------------------------------------------
// slice_tap.cpp     well ties and decap closing each slice
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

using namespace ombre;

namespace {

Cell make(const SliceTemplate& slice) {
    const DrawingSizes& size = slice.sizes;
    Cell cell = slice_cell(slice, "slice_tap", 4);
    Coord contact = size.contact;
    Coord middle = cell.width / 2;
    std::vector<Coord> tie_contacts = {middle - slice.site_width, middle, middle + slice.site_width};

    // Ties under the rails. Each reaches NW.e from a side, which keeps NW.e where
    // the tap ends a row, and makes the ties of two taps in neighbouring rows at
    // any offset of whole sites either merge or keep Act.b and pSD.b.
    Coord tie_half = size.activ_past_contact;
    Coord tie_left = slice.rules["NW_e"], tie_right = cell.width - slice.rules["NW_e"];
    if (tie_contacts.front() - size.activ_past_contact < tie_left)
        throw Error("slice_tap: the tie contacts reach past the ties");
    Box vdd_tie{tie_left, slice.height - tie_half, tie_right, slice.height + tie_half};
    Box vss_tie{tie_left, -tie_half, tie_right, tie_half};
    cell.add("Activ.drawing", vdd_tie);
    cell.add("Activ.drawing", vss_tie);
    cell.add("pSD.drawing", vss_tie.grown(slice.rules["pSD_c1"]));
    for (Coord x : tie_contacts) {
        cell.add("Cont.drawing", centred(x, slice.height, contact, contact));
        cell.add("Cont.drawing", centred(x, 0, contact, contact));
    }

    // Decap fingers, centred
    draw_decap(cell, slice, middle - size.tap_decap_length / 2, middle + size.tap_decap_length / 2);
    return cell;
}

}  // namespace

int main(int argc, char** argv) { return generate(argc, argv, make); }
