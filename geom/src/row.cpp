// ----------------------------------------------------------------------------
// row.cpp     the row-cell compiler
// ----------------------------------------------------------------------------
#include "ombre/row.hpp"

#include <algorithm>
#include <functional>
#include <map>
#include <optional>
#include <set>
#include <tuple>

namespace ombre {

bool is_supply(const std::string& net) { return net == "VDD" || net == "VSS"; }

Node kept_apart(const std::string& net) { return {net, net, true}; }

namespace {

// Pins counted from the right side sit this far out while the width is still
// unknown, so that they cannot move a track's left end.
constexpr Coord far_right = 1'000'000'000;

// ============================================================================
// Columns
// ============================================================================

struct Span {
    Coord bottom, top;
};

// Closer than space, or overlapping
bool closer_than(const Span& a, const Span& b, Coord space) { return a.bottom < b.top + space && b.bottom < a.top + space; }

// Net Metal1 in a column
struct Piece {
    std::string net;
    Span span;
    std::vector<int> tracks;
};

struct Column {
    int island = 0, index = 0;
    bool gate = false;
    Coord x = 0;
    std::vector<Piece> metal;
};

// ============================================================================
// Compiler
// ============================================================================

class Compiler {
public:
    Compiler(const RowCell& row, const SliceTemplate& slice)
        : row_(row), slice_(slice), rules_(slice.rules), size_(slice.sizes) {
        for (const auto& route : row.routes) {
            if (route.track >= static_cast<int>(slice.tracks.size()))
                throw Error(row.name + ": net " + route.net + " names track " + std::to_string(route.track) + ", which the template lacks");
            if (route.track >= 0) tracks_[route.net].push_back(route.track);
        }
        for (const auto& entry : row.no_vias) no_via_.insert({entry.island, entry.column, entry.net});
    }

    Compiled run() {
        check_islands();
        check_apart();
        build_columns();
        place();

        Compiled out;
        out.cell.name = row_.name;
        out.cell.site = slice_.site_name;
        out.cell.height = slice_.height;
        out.cell.width = width();
        for (const auto& column : columns_) out.columns.push_back(column.x);
        draw_frame(out.cell, slice_);
        draw_devices(out.cell);
        draw_metal(out.cell);
        draw_tracks(out.cell);
        return out;
    }

private:
    // ------------------------------------------------------------------ checks

    void check_islands() {
        if (row_.islands.empty()) throw Error(row_.name + " has no island");
        for (std::size_t at = 0; at < row_.islands.size(); ++at) {
            const auto& island = row_.islands[at];
            if (island.gates.empty() || island.nodes.size() != island.gates.size() + 1)
                throw Error(row_.name + ": island " + std::to_string(at) + " needs one node more than gates");
            for (const auto& gate : island.gates) {
                if (!slice_.is_pad_track(gate.pad_track))
                    throw Error(row_.name + ": the pad of gate " + gate.net + " is not on a pad track");
                if (gate.split && gate.pad_track != slice_.low_pad_track)
                    throw Error(row_.name + ": the N pad of split gate " + gate.net + " is not on the lowest pad track");
                if (gate.split && gate.net.empty() && gate.pmos_net.empty())
                    throw Error(row_.name + ": a split gate of island " + std::to_string(at) + " has no poly on either side");
                if (gate.split && gate.pmos_net == gate.net)
                    throw Error(row_.name + ": split gate " + gate.net + " has one net on both sides");
            }
            for (const auto* end : {&island.nodes.front(), &island.nodes.back()})
                if (end->nmos.empty() && end->pmos.empty())
                    throw Error(row_.name + ": island " + std::to_string(at) + " ends in a node with no contact");
        }
    }

    void check_apart() const {
        for (std::size_t at = 0; at < row_.islands.size(); ++at) {
            const auto& nodes = row_.islands[at].nodes;
            for (std::size_t index = 0; index < nodes.size(); ++index) {
                const Node& node = nodes[index];
                if (node.apart && (node.nmos.empty() || node.nmos != node.pmos || is_supply(node.nmos)))
                    throw Error(row_.name + ": node " + std::to_string(index) + " of island " + std::to_string(at) +
                                " has no one signal net on both sides, so it cannot be kept apart");
            }
        }
    }

    const std::vector<int>& tracks_of(const std::string& net) const {
        static const std::vector<int> none;
        auto found = tracks_.find(net);
        return found == tracks_.end() ? none : found->second;
    }

    // Vias of a piece
    Piece connect(int island, int column, const std::string& net, Span span) const {
        Piece piece{net, span, {}};
        if (is_supply(net) || no_via_.count({island, column, net})) return piece;
        const auto& tracks = tracks_of(net);
        for (int track : tracks)
            if (span.bottom <= track_y(track) && track_y(track) <= span.top) piece.tracks.push_back(track);
        if (piece.tracks.empty() && !tracks.empty()) {
            auto distance = [&](int track) { return std::max(span.bottom - track_y(track), track_y(track) - span.top); };
            piece.tracks.push_back(*std::min_element(tracks.begin(), tracks.end(),
                                                     [&](int a, int b) { return distance(a) < distance(b); }));
        }
        for (int track : piece.tracks) extend(piece.span, track_y(track), size_.via_metal1_reach);
        return piece;
    }

    Coord track_y(int track) const { return slice_.tracks.at(track); }

    // ------------------------------------------------------------ column metal

    void build_columns() {
        Span nmos_cover{slice_.nmos_contacts.front() - size_.contact_cover, slice_.nmos_contacts.back() + size_.contact_cover};
        Span pmos_cover{slice_.pmos_contacts.front() - size_.contact_cover, slice_.pmos_contacts.back() + size_.contact_cover};

        for (int at = 0; at < static_cast<int>(row_.islands.size()); ++at) {
            const auto& island = row_.islands[at];
            for (int index = 0; index < static_cast<int>(island.nodes.size() + island.gates.size()); ++index) {
                Column column;
                column.island = at;
                column.index = index;
                column.gate = index % 2 == 1;
                if (column.gate) {
                    const auto& gate = island.gates[index / 2];
                    if (!gate.net.empty())
                        column.metal.push_back(connect(at, index, gate.net, pad_span(gate.pad_track)));
                    if (gate.split && !gate.pmos_net.empty())
                        column.metal.push_back(connect(at, index, gate.pmos_net, pad_span(slice_.high_pad_track)));
                } else {
                    const auto& node = island.nodes[index / 2];
                    Span nmos_metal{is_supply(node.nmos) ? 0 : nmos_cover.bottom, nmos_cover.top};
                    Span pmos_metal{pmos_cover.bottom, is_supply(node.pmos) ? slice_.height : pmos_cover.top};
                    if (!node.nmos.empty() && node.nmos == node.pmos && !is_supply(node.nmos) && !node.apart) {
                        column.metal.push_back(connect(at, index, node.nmos, {nmos_metal.bottom, pmos_metal.top}));
                    } else {
                        if (!node.nmos.empty()) column.metal.push_back(connect(at, index, node.nmos, nmos_metal));
                        if (!node.pmos.empty()) column.metal.push_back(connect(at, index, node.pmos, pmos_metal));
                    }
                }
                columns_.push_back(column);
            }
        }

        // Jog ends on columns
        for (const auto& jog : row_.jogs) {
            if (jog.from_column >= jog.to_column) throw Error(row_.name + ": the jog of " + jog.net + " must run left to right");
            for (int index : {jog.from_column, jog.to_column}) {
                Column& column = find(jog.island, index);
                auto owned = std::find_if(column.metal.begin(), column.metal.end(), [&](auto& piece) { return piece.net == jog.net; });
                if (owned == column.metal.end())
                    throw Error(row_.name + ": the jog of " + jog.net + " ends on a column that does not carry it");
                extend(owned->span, jog.y, size_.jog_half);
            }
        }

        // Short node metal grows
        for (auto& column : columns_) {
            if (column.gate) continue;
            for (auto& piece : column.metal) {
                if (is_supply(piece.net) || piece.span.top - piece.span.bottom >= size_.metal_least) continue;
                if (piece.span.top < slice_.height / 2) piece.span.bottom = piece.span.top - size_.metal_least;
                else piece.span.top = piece.span.bottom + size_.metal_least;
                if (piece.span.bottom < slice_.rail_half + rules_["M1_b"] || piece.span.top > slice_.height - slice_.rail_half - rules_["M1_b"])
                    throw Error(row_.name + ": the Metal1 of " + piece.net + " cannot keep M1.d without nearing a rail");
            }
        }

        // Jogs across other columns
        for (const auto& jog : row_.jogs) {
            Span reach{jog.y - size_.jog_half, jog.y + size_.jog_half};
            for (const auto& column : columns_) {
                if (column.island != jog.island || column.index <= jog.from_column || column.index >= jog.to_column) continue;
                for (const auto& piece : column.metal)
                    if (piece.net != jog.net && closer_than(piece.span, reach, rules_["M1_b"]))
                        throw Error(row_.name + ": the jog of " + jog.net + " crosses the Metal1 of " + piece.net);
            }
        }

        // Two nets in one column
        for (const auto& column : columns_)
            for (std::size_t a = 0; a < column.metal.size(); ++a)
                for (std::size_t b = a + 1; b < column.metal.size(); ++b)
                    if (column.metal[a].net != column.metal[b].net &&
                        closer_than(column.metal[a].span, column.metal[b].span, rules_["M1_b"]))
                        throw Error(row_.name + ": " + column.metal[a].net + " and " + column.metal[b].net +
                                    " meet in Metal1 in one column of island " + std::to_string(column.island));

        check_track_joins();
    }

    // Net tracks reached and joined
    void check_track_joins() const {
        for (const auto& [net, tracks] : tracks_) {
            std::map<int, int> group;
            for (int track : tracks) group[track] = track;
            std::function<int(int)> root = [&](int track) { return group[track] == track ? track : root(group[track]); };
            std::set<int> reached;
            for (const auto& column : columns_)
                for (const auto& piece : column.metal) {
                    if (piece.net != net) continue;
                    reached.insert(piece.tracks.begin(), piece.tracks.end());
                    for (std::size_t at = 1; at < piece.tracks.size(); ++at)
                        group[root(piece.tracks[at])] = root(piece.tracks.front());
                }
            for (int track : tracks)
                if (!reached.count(track))
                    throw Error(row_.name + ": net " + net + " has a track but no via on track " + std::to_string(track));
            for (int track : tracks)
                if (root(track) != root(tracks.front()))
                    throw Error(row_.name + ": no column joins the tracks of net " + net);
        }
    }

    Span pad_span(int pad_track) const {
        Coord pad = track_y(pad_track);
        return {pad - size_.pad_metal_half, pad + size_.pad_metal_half};
    }

    static void extend(Span& span, Coord y, Coord half) {
        span.bottom = std::min(span.bottom, y - half);
        span.top = std::max(span.top, y + half);
    }

    Column& find(int island, int index) {
        for (auto& column : columns_)
            if (column.island == island && column.index == index) return column;
        throw Error(row_.name + ": no column " + std::to_string(index) + " in island " + std::to_string(island));
    }

    // ---------------------------------------------------------------- placing

    // Node to gate. Where Metal1 of two nets would sit side by side, the Metal1
    // pitch replaces the poly one.
    Coord node_gate_pitch(const Column& node, const Column& gate) const {
        for (const auto& piece : node.metal)
            for (const auto& other : gate.metal)
                if (piece.net != other.net && closer_than(piece.span, other.span, rules_["M1_b"])) return size_.metal_pitch;
        return size_.node_gate_pitch;
    }

    void place() {
        Coord x = row_.first_node_x.value_or(slice_.first_node_x);
        for (std::size_t at = 0; at < columns_.size(); ++at) {
            if (at > 0) {
                const Column& before = columns_[at - 1];
                Column& here = columns_[at];
                if (here.island != before.island) x += size_.island_pitch;
                else x += here.gate ? node_gate_pitch(before, here) : node_gate_pitch(here, before);
            }
            columns_[at].x = x;
        }

        // Clear of the left spine
        Coord least = slice_.spine_keepout;
        for (const auto& route : row_.routes)
            if (route.track >= 0 && !left_spine_track(route) && !vias_of(route.net, route.track).empty())
                least = std::min(least, track_span(route.net, route.track, far_right).bottom);
        Coord shift = up_to(slice_.spine_keepout - least, pitch_step);
        for (auto& column : columns_) column.x += shift;
    }

    Coord width() const {
        Coord right = columns_.back().x + size_.activ_past_contact + slice_.side_margin;

        // Clear of the right spine
        for (const auto& route : row_.routes)
            if (route.track >= 0 && !right_spine_track(route) && !vias_of(route.net, route.track).empty())
                right = std::max(right, track_span(route.net, route.track, 0).top + slice_.spine_keepout);

        int sites = static_cast<int>((right + slice_.site_width - 1) / slice_.site_width);
        if (row_.sites) {
            if (row_.sites < sites) throw Error(row_.name + " needs " + std::to_string(sites) + " sites, not " + std::to_string(row_.sites));
            sites = row_.sites;
        }
        return sites * slice_.site_width;
    }

    // Only the track of a spine pin reaches the spine. The net's other tracks keep
    // the keepout too, because the spine would meet them Mn.b short.
    bool left_spine_track(const NetRoute& route) const { return spine_pin_track(route, slice_.left_spine_site); }

    bool right_spine_track(const NetRoute& route) const { return spine_pin_track(route, slice_.right_spine_site); }

    bool spine_pin_track(const NetRoute& route, int site_offset) const {
        bool spine = std::any_of(row_.pins.begin(), row_.pins.end(),
                                 [&](const RowPin& pin) { return pin.net == route.net && pin.site_offset == site_offset; });
        return spine && tracks_of(route.net).front() == route.track;
    }

    std::vector<Coord> vias_of(const std::string& net, int track) const {
        std::vector<Coord> xs;
        for (const auto& column : columns_)
            for (const auto& piece : column.metal)
                if (piece.net == net && std::count(piece.tracks.begin(), piece.tracks.end(), track)) xs.push_back(column.x);
        return xs;
    }

    // Track span, grown to Mn.d
    Span track_span(const std::string& net, int track, Coord cell_width) const {
        std::vector<Coord> ends;
        for (Coord x : vias_of(net, track)) {
            ends.push_back(x - size_.via_metal2_reach);
            ends.push_back(x + size_.via_metal2_reach);
        }
        for (const auto& pin : row_.pins) {
            if (pin.net != net || track != tracks_of(net).front()) continue;
            Coord x = slice_.pin_x(pin.site_offset, cell_width);
            ends.push_back(x - size_.pin_access / 2);
            ends.push_back(x + size_.pin_access / 2);
        }
        if (ends.empty()) throw Error(row_.name + ": net " + net + " has a track but no via");
        Span span{*std::min_element(ends.begin(), ends.end()), *std::max_element(ends.begin(), ends.end())};
        if (span.top - span.bottom < size_.track_least) {
            Coord grow = up_to((size_.track_least - (span.top - span.bottom) + 1) / 2, grid_nm);
            span.bottom -= grow;
            span.top += grow;
        }
        return span;
    }

    // ---------------------------------------------------------------- drawing

    void draw_devices(Cell& cell) const {
        Coord contact = size_.contact, length = size_.gate_length, cap = size_.gate_endcap;
        Coord edge = size_.activ_past_contact;
        for (int at = 0; at < static_cast<int>(row_.islands.size()); ++at) {
            Coord first = 0, last = 0;
            bool seen = false;
            for (const auto& column : columns_) {
                if (column.island != at) continue;
                if (!seen) first = column.x;
                last = column.x;
                seen = true;
            }
            cell.add("Activ.drawing", {first - edge, slice_.nmos_bottom, last + edge, slice_.nmos_top});
            cell.add("Activ.drawing", {first - edge, slice_.pmos_bottom, last + edge, slice_.pmos_top});
        }
        for (const auto& column : columns_) {
            const auto& island = row_.islands[column.island];
            if (column.gate) {
                const auto& gate = island.gates[column.index / 2];
                Coord pad = track_y(gate.pad_track);
                if (!gate.split) {
                    cell.add("GatPoly.drawing", {column.x - length / 2, slice_.nmos_bottom - cap, column.x + length / 2, slice_.pmos_top + cap});
                } else {
                    if (!gate.net.empty())
                        cell.add("GatPoly.drawing", {column.x - length / 2, slice_.nmos_bottom - cap, column.x + length / 2, pad});
                    if (!gate.pmos_net.empty()) {
                        Coord high = track_y(slice_.high_pad_track);
                        cell.add("GatPoly.drawing", {column.x - length / 2, high, column.x + length / 2, slice_.pmos_top + cap});
                        cell.add("GatPoly.drawing", centred(column.x, high, 2 * size_.pad_poly_half, 2 * size_.pad_poly_half));
                        cell.add("Cont.drawing", centred(column.x, high, contact, contact));
                    }
                }
                if (gate.net.empty()) continue;
                cell.add("GatPoly.drawing", centred(column.x, pad, 2 * size_.pad_poly_half, 2 * size_.pad_poly_half));
                cell.add("Cont.drawing", centred(column.x, pad, contact, contact));
                continue;
            }
            const auto& node = island.nodes[column.index / 2];
            if (!node.nmos.empty())
                for (Coord y : slice_.nmos_contacts) cell.add("Cont.drawing", centred(column.x, y, contact, contact));
            if (!node.pmos.empty())
                for (Coord y : slice_.pmos_contacts) cell.add("Cont.drawing", centred(column.x, y, contact, contact));
        }
    }

    void draw_metal(Cell& cell) {
        for (const auto& column : columns_) {
            for (const auto& piece : column.metal) {
                const std::string& net = piece.net;
                Coord half = column.gate || !is_supply(net) ? size_.signal_half : size_.supply_half;
                Coord bottom = piece.span.bottom, top = piece.span.top;
                if (is_supply(net)) {
                    bottom = net == "VSS" ? 0 : bottom;
                    top = net == "VDD" ? slice_.height : top;
                }
                cell.add("Metal1.drawing", {column.x - half, bottom, column.x + half, top});
                for (int track : piece.tracks) {
                    Coord y = track_y(track);
                    cell.add("Metal1.drawing", centred(column.x, y, size_.via_metal1_width, size_.via_metal1_height));
                    cell.add("Via1.drawing", centred(column.x, y, size_.via, size_.via));
                }
            }
        }
        for (const auto& jog : row_.jogs) {
            Coord from = find(jog.island, jog.from_column).x, to = find(jog.island, jog.to_column).x;
            cell.add("Metal1.drawing", {from - size_.jog_half, jog.y - size_.jog_half, to + size_.jog_half, jog.y + size_.jog_half});
        }
    }

    void draw_tracks(Cell& cell) {
        std::map<std::string, std::vector<const RowPin*>> pins;
        for (const auto& pin : row_.pins) pins[pin.net].push_back(&pin);
        std::vector<std::pair<std::string, Box>> laid;
        for (const auto& route : row_.routes) {
            if (route.track < 0) continue;
            Coord y = track_y(route.track);
            Span span = track_span(route.net, route.track, cell.width);
            Box track{span.bottom, y - size_.track_half, span.top, y + size_.track_half};

            // Spine and track keepouts
            if (!left_spine_track(route) && track.x0 < slice_.spine_keepout)
                throw Error(row_.name + ": the Metal2 of " + route.net + " comes within Mn.b of the left spine");
            if (!right_spine_track(route) && track.x1 > cell.width - slice_.spine_keepout)
                throw Error(row_.name + ": the Metal2 of " + route.net + " comes within Mn.b of the right spine");
            for (const auto& [other, placed] : laid)
                if (placed.cy() == y && placed.grown(rules_["Mn_b"] - 1, 0).overlaps(track))
                    throw Error(row_.name + ": the Metal2 of " + route.net + " and " + other + " meet on track " + std::to_string(route.track));
            laid.push_back({route.net, track});
            cell.add("Metal2.drawing", track);

            // Pins
            for (const RowPin* pin : pins[route.net]) {
                Box access = centred(slice_.pin_x(pin->site_offset, cell.width), y, size_.pin_access, size_.pin_access);
                cell.add("Metal2.pin", access);
                cell.label("Metal2.text", pin->net, access.cx(), access.cy());
                Pin& port = cell.pin(pin->net, pin->direction, Use::signal, "Metal2");
                port.boxes = {access, track};
            }
            pins.erase(route.net);
        }
        if (!pins.empty()) throw Error(row_.name + ": the pin " + pins.begin()->first + " has no routed track");

        // Inner net labels
        for (const auto& net : row_.labels) {
            const auto& tracks = tracks_of(net);
            if (tracks.empty()) throw Error(row_.name + ": the label " + net + " names no routed net");
            std::vector<Coord> xs = vias_of(net, tracks.front());
            cell.label("Metal2.text", net, *std::min_element(xs.begin(), xs.end()), track_y(tracks.front()));
        }
    }

    const RowCell& row_;
    const SliceTemplate& slice_;
    const RuleSet& rules_;
    const DrawingSizes& size_;
    std::map<std::string, std::vector<int>> tracks_;
    std::set<std::tuple<int, int, std::string>> no_via_;
    std::vector<Column> columns_;
};

}  // namespace

Compiled compile(const RowCell& row, const SliceTemplate& slice) { return Compiler(row, slice).run(); }

}  // namespace ombre
