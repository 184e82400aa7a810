// ----------------------------------------------------------------------------
// slice_tap.cpp     well ties and decap closing each slice
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

using namespace ombre;

namespace {

constexpr Coord decap_length = 500;   // gate length of both decap fingers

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

    // Decap fingers, centred
    draw_decap(cell, slice, middle - decap_length / 2, middle + decap_length / 2);
    return cell;
}

}  // namespace

int main(int argc, char** argv) { return generate(argc, argv, make); }
