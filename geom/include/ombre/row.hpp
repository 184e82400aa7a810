// ----------------------------------------------------------------------------
// row.hpp     the row-cell compiler
// ----------------------------------------------------------------------------
#pragma once

#include "ombre/slice.hpp"

namespace ombre {

// A row cell is a line of diffusion islands. Each island alternates node and
// gate columns: N and P Activ run under the whole island, every gate crosses
// both, and each node column contacts its N side, its P side or both. Metal1
// runs up and down the columns, and Metal2 along the slice template's tracks.

// One diffusion node of an island: the nets of its N and P sides, "" where
// that side carries no contact.
struct Node {
    std::string nmos, pmos;
};

// A gate column crosses both diffusions with one poly, unless it is split:
// then the N side's poly takes `net` from a pad on the lowest pad track, and
// the P side's takes `pmos_net` from a pad on the highest. A side whose net is
// empty has no poly, so its diffusion runs on under the column.
struct Gate {
    Gate(std::string gate_net, int pad) : net(std::move(gate_net)), pad_track(pad) {}
    Gate(std::string nmos_gate_net, int pad, std::string pmos_gate_net)
        : net(std::move(nmos_gate_net)), pad_track(pad), split(true), pmos_net(std::move(pmos_gate_net)) {}

    std::string net;
    int pad_track;              // the pad track that holds its poly contact
    bool split = false;
    std::string pmos_net;
};

struct Island {
    std::vector<Node> nodes;    // one more than gates
    std::vector<Gate> gates;
};

struct NetRoute {
    std::string net;
    int track = -1;             // Metal2 track, or -1 for a net joined in Metal1 alone
};

// A Metal1 jog of one net between two columns of an island, at height y. A
// column is 2 * node or 2 * gate + 1.
struct Jog {
    std::string net;
    int island, from_column, to_column;
    Coord y;
};

// A column's connection to a routed net that takes no via, because a jog joins
// it to another column of the net.
struct NoVia {
    int island, column;
    std::string net;
};

// A node whose N and P sides carry one net but keep separate Metal1, each
// side reaching its own track of the net, so the column's metal stays clear
// of the pads beside it. Some other column of the net must join its tracks.
struct Apart {
    int island, column;
};

struct PinSpec {
    std::string net;
    Direction direction;
    // Access centre on the net's track, in whole sites: site_offset sites from
    // the left edge, or when negative from the right edge (-1 is one site in
    // from it, on the right spine track).
    int site_offset;
    bool from_right() const { return site_offset < 0; }
};

struct RowCell {
    std::string name;
    std::vector<Island> islands;
    std::vector<NetRoute> routes;
    std::vector<Jog> jogs;
    std::vector<PinSpec> pins;
    std::vector<NoVia> no_vias;
    std::vector<Apart> apart;
    std::vector<std::string> labels;   // inner nets named by a Metal2 label on their first track, for probes
    Coord left = 960;           // first node centre, two sites in
    int sites = 0;              // width in sites, 0 for the least that fits
};

struct Compiled {
    Cell cell;
    std::vector<Coord> columns; // x of every column, island by island
};

Compiled compile(const RowCell& spec, const SliceTemplate& slice);

bool is_supply(const std::string& net);

}  // namespace ombre
