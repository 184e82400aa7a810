// ----------------------------------------------------------------------------
// row.hpp     slice template and the row-cell compiler
// ----------------------------------------------------------------------------
#pragma once

#include "ombre/geom.hpp"

#include <optional>

namespace ombre {

// ============================================================================
// Slice template
// ============================================================================

// Vertical plan of an OmbreSite row, in nanometres from the VSS edge. The
// numbers come from the plan's slice template and the kit's rules; the
// constructor checks each derived edge against the rule it serves.
struct Template {
    explicit Template(const RuleSet& rules);

    Coord site_width = 480;
    Coord height     = 3840;
    Coord rail_half  = 220;

    Coord nwell_bottom = 1810;
    Coord nwell_top    = 4230;
    Coord psd_bottom   = 1820;
    Coord psd_top      = 3660;

    Coord nmos_bottom = 480;   // pSD.j from a neighbour's ptap pSD, which reaches 180 into the row
    Coord nmos_top    = 1060;
    Coord pmos_bottom = 2460;
    Coord pmos_top    = 3360;

    Coord side_margin = 120;   // Activ from a cell side, so two cells keep Act.b

    std::vector<Coord> tracks;          // Metal2 track centres
    std::vector<Coord> nmos_contacts;   // contact centres on N Activ
    std::vector<Coord> pmos_contacts;   // contact centres on P Activ

    Coord pin_x(int k) const { return k * site_width; }
    bool middle(int track) const;       // a track where a poly pad may sit

    const RuleSet& rules;
};

// Rails, wells, implant and outline of a cell of the given width.
void draw_frame(Cell& cell, const Template& plan, bool implant = true);

// ============================================================================
// Row-cell compiler
// ============================================================================

// One diffusion node of an island: the N side and P side nets, "" where the
// node carries no contact.
struct Node {
    std::string n, p;
};

struct Gate {
    std::string net;
    int pad_track;              // the middle track that holds its poly contact
};

struct Island {
    std::vector<Node> nodes;    // one more than gates
    std::vector<Gate> gates;
};

struct NetRoute {
    std::string net;
    int track = -1;             // Metal2 track, or -1 for a net joined in Metal1 alone
};

// A Metal1 jog between two columns, named by island and column index, where
// a column is 2 * node or 2 * gate + 1.
struct Link {
    std::string net;
    int island, from, to;
    Coord y;
};

struct Quiet {
    int island, column;
    std::string net;
};

struct PinSpec {
    std::string net;
    Direction direction;
    int k;                      // access at x = 480 k on the net's track
};

struct RowCell {
    std::string name;
    std::vector<Island> islands;
    std::vector<NetRoute> routes;
    std::vector<Link> links;
    std::vector<PinSpec> pins;
    std::vector<Quiet> quiet;   // connections joined by a jog, which take no via
    Coord left = 960;           // first node centre
    int sites = 0;              // width in sites, 0 for the least that fits
};

struct Compiled {
    Cell cell;
    std::vector<Coord> columns; // x of every column, island by island
};

Compiled compile(const RowCell& spec, const Template& plan);

bool is_supply(const std::string& net);

}  // namespace ombre
