// ----------------------------------------------------------------------------
// geom.hpp     boxes, layers, shapes and cells of the geometry core
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace ombre {

// ============================================================================
// Errors and units
// ============================================================================

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

using Coord = std::int64_t;  // nanometres

constexpr Coord grid_nm = 5;

Coord nm(double microns);
double um(Coord nanometres);
bool on_grid(Coord value);

// ============================================================================
// Boxes
// ============================================================================

struct Box {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Box() = default;
    Box(Coord left, Coord bottom, Coord right, Coord top);

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    Coord cx() const { return (x0 + x1) / 2; }
    Coord cy() const { return (y0 + y1) / 2; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }

    Box grown(Coord by) const { return grown(by, by); }
    Box grown(Coord dx, Coord dy) const;  // may come back empty
    Box moved(Coord dx, Coord dy) const { return {x0 + dx, y0 + dy, x1 + dx, y1 + dy}; }
    Box mirrored_x(Coord axis) const { return {2 * axis - x1, y0, 2 * axis - x0, y1}; }
    Box mirrored_y(Coord axis) const { return {x0, 2 * axis - y1, x1, 2 * axis - y0}; }
    bool overlaps(const Box& other) const;
    bool touches(const Box& other) const;
    bool contains(const Box& other) const;
    Box joined(const Box& other) const;

    bool operator==(const Box& other) const;
};

Box centred(Coord cx, Coord cy, Coord width, Coord height);

// ============================================================================
// Layers
// ============================================================================

struct Layer {
    int number = -1;
    int datatype = -1;
    std::string name;  // kit name, as Metal1.pin

    bool operator<(const Layer& other) const;
    bool operator==(const Layer& other) const;
};

// Layers the core draws
const std::vector<std::string>& drawn_layers();

// Kit layers, lyp against map
class LayerMap {
public:
    static LayerMap read(const std::string& kit_root);  // needs every drawn layer
    static LayerMap from_files(const std::string& properties_path, const std::string& stream_map_path,
                               const std::vector<std::string>& needed = {});

    const Layer& at(const std::string& name) const;
    bool has(const std::string& name) const;
    std::size_t size() const { return layers_.size(); }

private:
    std::map<std::string, Layer> layers_;
};

// ============================================================================
// Rules
// ============================================================================

// Kit DRC rule values
class RuleSet {
public:
    static RuleSet read(const std::string& kit_root);
    static RuleSet from_file(const std::string& path);

    Coord operator[](const std::string& rule) const;  // nanometres, on the grid
    double value(const std::string& rule) const;       // unscaled, such as um2
    bool has(const std::string& rule) const;
    std::size_t size() const { return values_.size(); }

private:
    std::map<std::string, double> values_;
};

// ============================================================================
// Cells
// ============================================================================

struct Shape {
    std::string layer;  // a LayerMap name
    Box box;
};

struct Label {
    std::string layer;
    std::string text;
    Coord x = 0, y = 0;
};

enum class Direction { input, output, inout };
enum class Use { signal, power, ground };

struct Pin {
    std::string name;
    Direction direction = Direction::input;
    Use use = Use::signal;
    std::string metal;  // Metal1 or Metal2
    std::vector<Box> boxes;
};

struct Placement {
    std::string cell;
    Coord x = 0, y = 0;
    bool mirror_x = false;  // about y, before the move
    bool mirror_y = false;  // about x, before the move
};

struct Cell {
    std::string name;
    Coord width = 0, height = 0;
    std::string site;  // empty for a block
    bool block = false;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::vector<Pin> pins;
    std::vector<Placement> placements;

    void add(const std::string& layer, const Box& box);
    void label(const std::string& layer, const std::string& text, Coord x, Coord y);
    Pin& pin(const std::string& name, Direction direction, Use use, const std::string& metal);
    std::vector<Box> on(const std::string& layer) const;
};

struct Library {
    std::string name;
    std::vector<Cell> cells;

    const Cell& find(const std::string& cell) const;
};

// ============================================================================
// Writers
// ============================================================================

// Checked whole before writing
void write_gds(const Library& library, const LayerMap& layers, const std::string& path);
std::string gds_bytes(const Library& library, const LayerMap& layers);

struct SiteView {
    std::string name;
    Coord width = 0, height = 0;
};

void write_lef(const Cell& cell, const std::string& path, const std::string& generator);
void write_site_lef(const SiteView& site, const std::string& path, const std::string& generator);
std::string site_lef_text(const SiteView& site, const std::string& generator);
std::string lef_text(const Cell& cell, const std::string& generator);

void write_file(const std::string& path, const std::string& text);

// Writes every file or none. The texts go to temporaries beside their paths,
// which move into place only when all are written, and a failed move puts back
// the paths moved before it. A file named twice, or a path that exists and is
// no regular file, is refused before anything is written.
void write_files(const std::vector<std::pair<std::string, std::string>>& files);

// Move step given, for tests
using Move = std::function<int(const std::string& from, const std::string& to)>;
void write_files(const std::vector<std::pair<std::string, std::string>>& files, const Move& move);

}  // namespace ombre
