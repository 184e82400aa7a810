// ----------------------------------------------------------------------------
// row.cpp     slice template and the row-cell compiler
// ----------------------------------------------------------------------------
#include "ombre/row.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <tuple>

namespace ombre {

// ============================================================================
// Template
// ============================================================================

Template::Template(const RuleSet& kit) : rules(kit) {
    auto need = [](bool holds, const std::string& what) {
        if (!holds) throw Error("the slice template breaks " + what);
    };

    // Implant and well edges against the rules they serve
    need(nwell_top - (height + rail_half - 70) >= kit["NW_e"], "NW.e over the ntap under VDD");
    need(nmos_top + kit["NW_d"] <= nwell_bottom, "NW.d between N Activ and NWell");
    need(pmos_bottom - kit["NW_c"] >= nwell_bottom, "NW.c around P Activ");
    need(psd_top - pmos_top >= kit["pSD_i"], "pSD.i above the PFET gates");
    need(pmos_bottom - psd_bottom >= kit["pSD_i"], "pSD.i below the PFET gates");
    need(psd_bottom - nmos_top >= kit["pSD_j"], "pSD.j above the NFET gates");
    need(nmos_bottom - 180 >= kit["pSD_j"], "pSD.j from a neighbour's ptap implant");
    need(2 * side_margin >= kit["Act_b"], "Act.b across a cell side");

    // Contacts: one on N Activ, two on P Activ
    Coord contact = kit["Cnt_a"], inset = kit["Cnt_c"];
    nmos_contacts = {(nmos_bottom + nmos_top) / 2};
    pmos_contacts = {2700, 3110};
    need(nmos_contacts[0] - contact / 2 - inset >= nmos_bottom, "Cnt.c on N Activ");
    need(pmos_contacts[0] - contact / 2 - inset >= pmos_bottom, "Cnt.c on P Activ");
    need(pmos_contacts[1] + contact / 2 + inset <= pmos_top, "Cnt.c on P Activ");
    need(pmos_contacts[1] - pmos_contacts[0] - contact >= kit["Cnt_b"], "Cnt.b on P Activ");

    // Metal2 tracks: two in N, three in the middle band, three in P
    tracks = {360, 770, 1340, 1750, 2160, 2700, 3110, 3520};
    for (std::size_t index = 1; index < tracks.size(); ++index)
        need(tracks[index] - tracks[index - 1] - kit["Mn_a"] >= kit["Mn_b"], "M2.b between tracks");
    need(tracks[2] - 150 - nmos_top >= kit["Gat_d"], "Gat.d under the lowest pad");
    need(tracks[2] - contact / 2 - nmos_top >= kit["Cnt_e"], "Cnt.e under the lowest pad");
    need(pmos_bottom - (tracks[4] + contact / 2) >= kit["Cnt_e"], "Cnt.e over the highest pad");
}

bool Template::middle(int track) const { return track >= 2 && track <= 4; }

void draw_frame(Cell& cell, const Template& plan, bool implant) {
    Coord width = cell.width;
    cell.add("Metal1.drawing", {0, -plan.rail_half, width, plan.rail_half});
    cell.add("Metal1.drawing", {0, plan.height - plan.rail_half, width, plan.height + plan.rail_half});
    cell.add("NWell.drawing", {0, plan.nwell_bottom, width, plan.nwell_top});
    if (implant) cell.add("pSD.drawing", {0, plan.psd_bottom, width, plan.psd_top});
    cell.add("prBoundary.boundary", {0, 0, width, plan.height});

    // Rail pins
    Box vss{0, -plan.rail_half, width, plan.rail_half}, vdd{0, plan.height - plan.rail_half, width, plan.height + plan.rail_half};
    cell.add("Metal1.pin", vss);
    cell.add("Metal1.pin", vdd);
    cell.label("Metal1.text", "VSS", width / 2, 0);
    cell.label("Metal1.text", "VDD", width / 2, plan.height);
    cell.pin("VDD", Direction::inout, Use::power, "Metal1").boxes.push_back(vdd);
    cell.pin("VSS", Direction::inout, Use::ground, "Metal1").boxes.push_back(vss);
}

bool is_supply(const std::string& net) { return net == "VDD" || net == "VSS"; }

// ============================================================================
// Compiler
// ============================================================================

namespace {

struct Span {
    Coord lo, hi;
};

bool near(const Span& a, const Span& b, Coord space) { return a.lo < b.hi + space && b.lo < a.hi + space; }

struct Column {
    int island = 0, index = 0;
    bool gate = false;
    Coord x = 0;
    std::vector<std::pair<std::string, Span>> metal;  // net and Metal1 extent
};

class Compiler {
public:
    Compiler(const RowCell& spec, const Template& plan) : spec_(spec), plan_(plan), rules_(plan.rules) {
        for (const auto& route : spec.routes) {
            if (route.track >= static_cast<int>(plan.tracks.size()))
                throw Error(spec.name + ": net " + route.net + " names track " + std::to_string(route.track) + ", which the template lacks");
            track_[route.net] = route.track;
        }
        for (const auto& entry : spec.quiet) quiet_.insert({entry.island, entry.column, entry.net});
    }

    Compiled run() {
        check_islands();
        build_columns();
        place();

        Compiled out;
        out.cell.name = spec_.name;
        out.cell.site = "OmbreSite";
        out.cell.height = plan_.height;
        out.cell.width = width();
        for (const auto& column : columns_) out.columns.push_back(column.x);
        draw_frame(out.cell, plan_);
        draw_devices(out.cell);
        draw_metal(out.cell);
        draw_tracks(out.cell);
        return out;
    }

private:
    // ------------------------------------------------------------------ checks

    void check_islands() {
        if (spec_.islands.empty()) throw Error(spec_.name + " has no island");
        for (std::size_t at = 0; at < spec_.islands.size(); ++at) {
            const auto& island = spec_.islands[at];
            if (island.gates.empty() || island.nodes.size() != island.gates.size() + 1)
                throw Error(spec_.name + ": island " + std::to_string(at) + " needs one node more than gates");
            for (const auto& gate : island.gates)
                if (!plan_.middle(gate.pad_track))
                    throw Error(spec_.name + ": the pad of gate " + gate.net + " is not on a middle track");
            for (const auto* end : {&island.nodes.front(), &island.nodes.back()})
                if (end->n.empty() && end->p.empty())
                    throw Error(spec_.name + ": island " + std::to_string(at) + " ends in a node with no contact");
        }
    }

    int track_of(const std::string& net) const {
        auto found = track_.find(net);
        return found == track_.end() ? -1 : found->second;
    }

    bool has_via(int island, int column, const std::string& net) const {
        return !is_supply(net) && track_of(net) >= 0 && !quiet_.count({island, column, net});
    }

    Coord track_y(int track) const { return plan_.tracks.at(track); }

    // ------------------------------------------------------------ column metal

    void build_columns() {
        Coord via_half = 145, pad_half = 215;
        Coord n_lo = plan_.nmos_contacts.front() - 130, n_hi = plan_.nmos_contacts.back() + 130;
        Coord p_lo = plan_.pmos_contacts.front() - 130, p_hi = plan_.pmos_contacts.back() + 130;

        for (int at = 0; at < static_cast<int>(spec_.islands.size()); ++at) {
            const auto& island = spec_.islands[at];
            for (int index = 0; index < static_cast<int>(island.nodes.size() + island.gates.size()); ++index) {
                Column column;
                column.island = at;
                column.index = index;
                column.gate = index % 2 == 1;
                if (column.gate) {
                    const auto& gate = island.gates[index / 2];
                    Coord pad = track_y(gate.pad_track);
                    Span span{pad - pad_half, pad + pad_half};
                    if (has_via(at, index, gate.net)) extend(span, track_y(track_of(gate.net)), via_half);
                    column.metal.push_back({gate.net, span});
                } else {
                    const auto& node = island.nodes[index / 2];
                    std::optional<Span> low, high;
                    if (!node.n.empty()) {
                        low = Span{is_supply(node.n) ? 0 : n_lo, n_hi};
                        if (has_via(at, index, node.n)) extend(*low, track_y(track_of(node.n)), via_half);
                    }
                    if (!node.p.empty()) {
                        high = Span{p_lo, is_supply(node.p) ? plan_.height : p_hi};
                        if (has_via(at, index, node.p)) extend(*high, track_y(track_of(node.p)), via_half);
                    }
                    if (low && high && node.n == node.p && !is_supply(node.n)) {
                        column.metal.push_back({node.n, {low->lo, high->hi}});
                    } else {
                        if (low) column.metal.push_back({node.n, *low});
                        if (high) column.metal.push_back({node.p, *high});
                    }
                }
                columns_.push_back(column);
            }
        }

        // Jogs
        for (const auto& link : spec_.links) {
            if (link.from >= link.to) throw Error(spec_.name + ": the jog of " + link.net + " must run left to right");
            for (int index : {link.from, link.to}) {
                Column& column = find(link.island, index);
                auto owned = std::find_if(column.metal.begin(), column.metal.end(), [&](auto& piece) { return piece.first == link.net; });
                if (owned == column.metal.end())
                    throw Error(spec_.name + ": the jog of " + link.net + " ends on a column that does not carry it");
                extend(owned->second, link.y, 80);
            }
        }

        // Jogs against the columns they cross
        for (const auto& link : spec_.links) {
            Span reach{link.y - 80, link.y + 80};
            for (const auto& column : columns_) {
                if (column.island != link.island || column.index <= link.from || column.index >= link.to) continue;
                for (const auto& [net, span] : column.metal)
                    if (net != link.net && near(span, reach, rules_["M1_b"]))
                        throw Error(spec_.name + ": the jog of " + link.net + " crosses the Metal1 of " + net);
            }
        }

        // Metal of two nets in one column
        for (const auto& column : columns_)
            for (std::size_t a = 0; a < column.metal.size(); ++a)
                for (std::size_t b = a + 1; b < column.metal.size(); ++b)
                    if (column.metal[a].first != column.metal[b].first &&
                        near(column.metal[a].second, column.metal[b].second, rules_["M1_b"]))
                        throw Error(spec_.name + ": " + column.metal[a].first + " and " + column.metal[b].first +
                                    " meet in Metal1 in one column of island " + std::to_string(column.island));
    }

    static void extend(Span& span, Coord y, Coord half) {
        span.lo = std::min(span.lo, y - half);
        span.hi = std::max(span.hi, y + half);
    }

    Column& find(int island, int index) {
        for (auto& column : columns_)
            if (column.island == island && column.index == index) return column;
        throw Error(spec_.name + ": no column " + std::to_string(index) + " in island " + std::to_string(island));
    }

    // ---------------------------------------------------------------- placing

    Coord gap(const Column& node, const Column& gate) const {
        Coord narrow = rules_["Gat_a"] / 2 + rules_["Cnt_f"] + rules_["Cnt_a"] / 2;
        narrow = (narrow + 9) / 10 * 10;
        Coord wide = 105 + rules_["M1_b"] + 105;
        for (const auto& [net, span] : node.metal)
            for (const auto& [other, reach] : gate.metal)
                if (net != other && near(span, reach, rules_["M1_b"])) return wide;
        return narrow;
    }

    void place() {
        Coord x = spec_.left;
        Coord apart = 2 * (rules_["Cnt_a"] / 2 + rules_["Cnt_c"]) + rules_["Act_b"];
        for (std::size_t at = 0; at < columns_.size(); ++at) {
            if (at > 0) {
                const Column& before = columns_[at - 1];
                Column& here = columns_[at];
                if (here.island != before.island) x += apart;
                else x += here.gate ? gap(before, here) : gap(here, before);
            }
            columns_[at].x = x;
        }
    }

    Coord width() const {
        Coord right = columns_.back().x + rules_["Cnt_a"] / 2 + rules_["Cnt_c"] + plan_.side_margin;
        bool spine_right = std::any_of(spec_.pins.begin(), spec_.pins.end(), [](const PinSpec& pin) { return pin.k < 0; });
        if (spine_right) right = std::max(right, last_via_x() + 145 + 210 + 130 + plan_.site_width);
        int sites = static_cast<int>((right + plan_.site_width - 1) / plan_.site_width);
        if (spec_.sites) {
            if (spec_.sites < sites) throw Error(spec_.name + " needs " + std::to_string(sites) + " sites, not " + std::to_string(spec_.sites));
            sites = spec_.sites;
        }
        return sites * plan_.site_width;
    }

    Coord last_via_x() const {
        Coord last = 0;
        for (const auto& column : columns_)
            for (const auto& [net, span] : column.metal)
                if (has_via(column.island, column.index, net) && !spine_net(net)) last = std::max(last, column.x);
        return last;
    }

    bool spine_net(const std::string& net) const {
        return std::any_of(spec_.pins.begin(), spec_.pins.end(), [&](const PinSpec& pin) { return pin.net == net && pin.k < 0; });
    }

    // ---------------------------------------------------------------- drawing

    void draw_devices(Cell& cell) const {
        Coord contact = rules_["Cnt_a"], length = rules_["Gat_a"], cap = rules_["Gat_c"];
        Coord edge = contact / 2 + rules_["Cnt_c"];
        for (int at = 0; at < static_cast<int>(spec_.islands.size()); ++at) {
            Coord first = 0, last = 0;
            bool seen = false;
            for (const auto& column : columns_) {
                if (column.island != at) continue;
                if (!seen) first = column.x;
                last = column.x;
                seen = true;
            }
            cell.add("Activ.drawing", {first - edge, plan_.nmos_bottom, last + edge, plan_.nmos_top});
            cell.add("Activ.drawing", {first - edge, plan_.pmos_bottom, last + edge, plan_.pmos_top});
        }
        for (const auto& column : columns_) {
            const auto& island = spec_.islands[column.island];
            if (column.gate) {
                const auto& gate = island.gates[column.index / 2];
                Coord pad = track_y(gate.pad_track);
                cell.add("GatPoly.drawing", {column.x - length / 2, plan_.nmos_bottom - cap, column.x + length / 2, plan_.pmos_top + cap});
                cell.add("GatPoly.drawing", centred(column.x, pad, contact + 2 * rules_["Cnt_d"], contact + 2 * rules_["Cnt_d"]));
                cell.add("Cont.drawing", centred(column.x, pad, contact, contact));
                continue;
            }
            const auto& node = island.nodes[column.index / 2];
            if (!node.n.empty())
                for (Coord y : plan_.nmos_contacts) cell.add("Cont.drawing", centred(column.x, y, contact, contact));
            if (!node.p.empty())
                for (Coord y : plan_.pmos_contacts) cell.add("Cont.drawing", centred(column.x, y, contact, contact));
        }
    }

    void draw_metal(Cell& cell) {
        for (const auto& column : columns_) {
            for (const auto& [net, span] : column.metal) {
                Coord half = column.gate || !is_supply(net) ? 105 : 80;
                Coord lo = span.lo, hi = span.hi;
                if (is_supply(net)) {
                    lo = net == "VSS" ? 0 : lo;
                    hi = net == "VDD" ? plan_.height : hi;
                }
                cell.add("Metal1.drawing", {column.x - half, lo, column.x + half, hi});
                if (has_via(column.island, column.index, net)) {
                    Coord y = track_y(track_of(net));
                    cell.add("Metal1.drawing", centred(column.x, y, 210, 290));
                    cell.add("Via1.drawing", centred(column.x, y, rules_["V1_a"], rules_["V1_a"]));
                    vias_[net].push_back(column.x);
                }
            }
        }
        for (const auto& link : spec_.links) {
            Coord from = find(link.island, link.from).x, to = find(link.island, link.to).x;
            cell.add("Metal1.drawing", {from - 80, link.y - 80, to + 80, link.y + 80});
        }
    }

    void draw_tracks(Cell& cell) {
        std::map<std::string, std::vector<const PinSpec*>> pins;
        for (const auto& pin : spec_.pins) pins[pin.net].push_back(&pin);
        std::vector<std::pair<std::string, Box>> laid;
        for (const auto& route : spec_.routes) {
            if (route.track < 0) continue;
            Coord y = track_y(route.track);
            std::vector<Coord> xs = vias_[route.net];
            if (xs.empty()) throw Error(spec_.name + ": net " + route.net + " has a track but no via");
            const auto& named = pins[route.net];
            std::vector<Box> access;
            for (const PinSpec* pin : named) {
                Coord x = pin->k >= 0 ? plan_.pin_x(pin->k) : cell.width + plan_.pin_x(pin->k);
                xs.push_back(x);
                access.push_back(centred(x, y, 200, 200));
            }
            Coord lo = *std::min_element(xs.begin(), xs.end()) - 145, hi = *std::max_element(xs.begin(), xs.end()) + 145;
            if (hi - lo < 720) {
                Coord grow = (720 - (hi - lo) + 1) / 2;
                grow = (grow + 4) / 5 * 5;
                lo -= grow;
                hi += grow;
            }
            Box track{lo, y - 100, hi, y + 100};
            for (const auto& [other, placed] : laid)
                if (placed.cy() == y && placed.grown(rules_["Mn_b"] - 1, 0).overlaps(track))
                    throw Error(spec_.name + ": the Metal2 of " + route.net + " and " + other + " meet on track " + std::to_string(route.track));
            laid.push_back({route.net, track});
            cell.add("Metal2.drawing", track);
            for (std::size_t at = 0; at < named.size(); ++at) {
                cell.add("Metal2.pin", access[at]);
                cell.label("Metal2.text", named[at]->net, access[at].cx(), access[at].cy());
                Pin& port = cell.pin(named[at]->net, named[at]->direction, Use::signal, "Metal2");
                port.boxes = {access[at], track};
            }
            pins.erase(route.net);
        }
        if (!pins.empty()) throw Error(spec_.name + ": the pin " + pins.begin()->first + " has no routed track");
    }

    const RowCell& spec_;
    const Template& plan_;
    const RuleSet& rules_;
    std::map<std::string, int> track_;
    std::set<std::tuple<int, int, std::string>> quiet_;
    std::vector<Column> columns_;
    std::map<std::string, std::vector<Coord>> vias_;
};

}  // namespace

Compiled compile(const RowCell& spec, const Template& plan) { return Compiler(spec, plan).run(); }

}  // namespace ombre
