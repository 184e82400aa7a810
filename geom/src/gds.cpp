// ----------------------------------------------------------------------------
// gds.cpp     GDSII stream writer
// ----------------------------------------------------------------------------
#include "ombre/geom.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>

namespace ombre {

namespace {

// ============================================================================
// Records
// ============================================================================

enum Record : std::uint16_t {
    header = 0x0002, bgnlib = 0x0102, libname = 0x0206, units = 0x0305, endlib = 0x0400,
    bgnstr = 0x0502, strname = 0x0606, endstr = 0x0700, boundary = 0x0800, sref = 0x0A00,
    text = 0x0C00, layer = 0x0D02, datatype = 0x0E02, xy = 0x1003, endel = 0x1100,
    sname = 0x1206, texttype = 0x1602, presentation = 0x1701, string = 0x1906,
    strans = 0x1A01, mag = 0x1B05, angle = 0x1C05,
};

class Stream {
public:
    void record(Record type, const std::string& payload = {}) {
        std::size_t length = payload.size() + 4;
        if (length > 0xFFFF) throw Error("a GDS record is too long");
        bytes_ += static_cast<char>(length >> 8);
        bytes_ += static_cast<char>(length & 0xFF);
        bytes_ += static_cast<char>(type >> 8);
        bytes_ += static_cast<char>(type & 0xFF);
        bytes_ += payload;
    }

    static std::string int2(std::initializer_list<int> values) {
        std::string out;
        for (int value : values) {
            if (value < -32768 || value > 65535) throw Error("a number is beyond a GDS 16-bit word");
            out += static_cast<char>((value >> 8) & 0xFF);
            out += static_cast<char>(value & 0xFF);
        }
        return out;
    }

    static std::string int4(const std::vector<Coord>& values) {
        std::string out;
        for (Coord value : values) {
            if (value > INT32_MAX || value < INT32_MIN) throw Error("a coordinate is beyond the GDS range");
            auto word = static_cast<std::uint32_t>(static_cast<std::int32_t>(value));
            for (int shift = 24; shift >= 0; shift -= 8) out += static_cast<char>((word >> shift) & 0xFF);
        }
        return out;
    }

    // Excess-64 base-16, 56-bit mantissa
    static std::string real8(double value) {
        std::string out(8, '\0');
        if (value == 0) return out;
        int sign = value < 0 ? 0x80 : 0;
        value = std::fabs(value);
        int exponent = 64;
        while (value >= 1) { value /= 16; ++exponent; }
        while (value < 1.0 / 16) { value *= 16; --exponent; }
        auto mantissa = static_cast<std::uint64_t>(std::llround(std::ldexp(value, 56)));
        if (mantissa >> 56) { mantissa >>= 4; ++exponent; }
        out[0] = static_cast<char>(sign | exponent);
        for (int index = 1; index < 8; ++index) out[index] = static_cast<char>((mantissa >> (8 * (7 - index))) & 0xFF);
        return out;
    }

    static std::string text(const std::string& value) {
        std::string out = value;
        if (out.size() % 2) out += '\0';
        return out;
    }

    const std::string& bytes() const { return bytes_; }

private:
    std::string bytes_;
};

// Fixed stamp for equal rebuilds
const std::string stamp = Stream::int2({2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0});

void check_name(const std::string& name, const std::string& what) {
    if (name.empty() || name.size() > 32) throw Error(what + " '" + name + "' is empty or longer than 32 characters");
    for (char c : name)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$' || c == '?'))
            throw Error(what + " '" + name + "' has a character that GDS names do not take");
}

// A layer of the kit that the core does not list would slip past LayerMap::read.
const Layer& drawn(const LayerMap& layers, const Cell& cell, const std::string& name) {
    const Layer& found = layers.at(name);
    const auto& listed = drawn_layers();
    if (std::find(listed.begin(), listed.end(), name) == listed.end())
        throw Error(cell.name + ": " + name + " is not one of the layers that the core draws");
    return found;
}

void check_box(const Cell& cell, const std::string& layer_name, const Box& box) {
    if (box.empty()) throw Error(cell.name + ": an empty box on " + layer_name);
    for (Coord value : {box.x0, box.y0, box.x1, box.y1})
        if (!on_grid(value))
            throw Error(cell.name + ": a box on " + layer_name + " is off the 5 nm grid at " + std::to_string(um(value)));
}

}  // namespace

// ============================================================================
// Library
// ============================================================================

void write_gds(const Library& library, const LayerMap& layers, const std::string& path) {
    write_file(path, gds_bytes(library, layers));
}

std::string gds_bytes(const Library& library, const LayerMap& layers) {
    check_name(library.name, "library name");
    std::set<std::string> names;
    for (const auto& cell : library.cells) {
        check_name(cell.name, "cell name");
        if (!names.insert(cell.name).second) throw Error("the cell " + cell.name + " is in the library twice");
    }

    Stream out;
    out.record(header, Stream::int2({600}));
    out.record(bgnlib, stamp);
    out.record(libname, Stream::text(library.name));
    out.record(units, Stream::real8(1e-3) + Stream::real8(1e-9));

    for (const auto& cell : library.cells) {
        out.record(bgnstr, stamp);
        out.record(strname, Stream::text(cell.name));

        // Shapes
        for (const auto& shape : cell.shapes) {
            check_box(cell, shape.layer, shape.box);
            const Layer& where = drawn(layers, cell, shape.layer);
            const Box& b = shape.box;
            out.record(boundary);
            out.record(layer, Stream::int2({where.number}));
            out.record(datatype, Stream::int2({where.datatype}));
            out.record(xy, Stream::int4({b.x0, b.y0, b.x1, b.y0, b.x1, b.y1, b.x0, b.y1, b.x0, b.y0}));
            out.record(endel);
        }

        // Labels
        for (const auto& label : cell.labels) {
            const Layer& where = drawn(layers, cell, label.layer);
            if (label.text.empty()) throw Error(cell.name + ": an empty label on " + label.layer);
            if (!on_grid(label.x) || !on_grid(label.y))
                throw Error(cell.name + ": the label " + label.text + " is off the 5 nm grid");
            out.record(text);
            out.record(layer, Stream::int2({where.number}));
            out.record(texttype, Stream::int2({where.datatype}));
            out.record(presentation, Stream::int2({5}));
            out.record(mag, Stream::real8(0.1));
            out.record(xy, Stream::int4({label.x, label.y}));
            out.record(string, Stream::text(label.text));
            out.record(endel);
        }

        // Placements
        for (const auto& placement : cell.placements) {
            if (!names.count(placement.cell))
                throw Error(cell.name + " places " + placement.cell + ", which the library does not hold");
            if (!on_grid(placement.x) || !on_grid(placement.y))
                throw Error(cell.name + ": the placement of " + placement.cell + " is off the 5 nm grid");
            out.record(sref);
            out.record(sname, Stream::text(placement.cell));
            // GDS reflects about the x axis before it turns, so a mirror in x is a reflection and a half turn.
            bool reflect = placement.mirror_x != placement.mirror_y;
            bool half_turn = placement.mirror_x;
            if (reflect || half_turn) {
                out.record(strans, Stream::int2({reflect ? 0x8000 : 0}));
                if (half_turn) out.record(angle, Stream::real8(180.0));
            }
            out.record(xy, Stream::int4({placement.x, placement.y}));
            out.record(endel);
        }
        out.record(endstr);
    }
    out.record(endlib);
    return out.bytes();
}

}  // namespace ombre
