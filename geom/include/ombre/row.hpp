// ----------------------------------------------------------------------------
// row.hpp     the row-cell compiler
// ----------------------------------------------------------------------------
#pragma once

#include "ombre/slice.hpp"

#include <optional>

namespace ombre {

// Side nets, empty for none
struct Node {
    std::string nmos, pmos;

    // One net on both sides joins in one column of Metal1 unless the node is
    // kept apart. Each side then reaches its own track of the net, clear of the
    // pads beside it, and some other column must join those tracks.
    bool apart = false;
};

Node kept_apart(const std::string& net);

// A split gate's N poly takes net from the low pad track and its P poly takes
// pmos_net from the high one. A side with no net has no poly, so its diffusion
// runs on under the column.
struct Gate {
    Gate(std::string gate_net, int pad) : net(std::move(gate_net)), pad_track(pad) {}
    Gate(std::string nmos_gate_net, int pad, std::string pmos_gate_net)
        : net(std::move(nmos_gate_net)), pad_track(pad), split(true), pmos_net(std::move(pmos_gate_net)) {}

    std::string net;
    int pad_track;
    bool split = false;
    std::string pmos_net;
};

struct Island {
    std::vector<Node> nodes;    // one more than gates
    std::vector<Gate> gates;
};

// Net joined in Metal1 alone
constexpr int no_track = -1;

struct NetRoute {
    std::string net;
    int track = no_track;
};

// Island columns, left to right
constexpr int node_column(int node) { return 2 * node; }
constexpr int gate_column(int gate) { return 2 * gate + 1; }

// Metal1 between two columns
struct Jog {
    std::string net;
    int island, from_column, to_column;
    Coord y;
};

// Joined by a jog instead
struct NoVia {
    int island, column;
    std::string net;
};

// Access in whole sites
struct RowPin {
    std::string net;
    Direction direction;
    int site_offset;
};

struct RowCell {
    std::string name;
    std::vector<Island> islands;
    std::vector<NetRoute> routes;
    std::vector<Jog> jogs;
    std::vector<RowPin> pins;
    std::vector<NoVia> no_vias;
    std::vector<std::string> labels;     // inner nets for probes
    std::optional<Coord> first_node_x;   // the template's when not given
    int sites = 0;                       // 0 for the least
};

struct Compiled {
    Cell cell;
    std::vector<Coord> columns;          // column x, island by island
};

Compiled compile(const RowCell& row, const SliceTemplate& slice);

bool is_supply(const std::string& net);

}  // namespace ombre
