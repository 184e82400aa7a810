// ----------------------------------------------------------------------------
// geom_tests.cpp     unit tests of the geometry core
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <optional>
#include <sstream>

using namespace ombre;
namespace fs = std::filesystem;

namespace {

// ============================================================================
// Harness
// ============================================================================

int passed = 0;
int failed = 0;
std::vector<std::string> faults;

std::string at_line(int line) { return "line " + std::to_string(line) + ": "; }

// Release builds define NDEBUG, so the checks cannot lean on assert().
#define CHECK(...) check((__VA_ARGS__), #__VA_ARGS__, __LINE__)

void check(bool holds, const char* what, int line) {
    if (!holds) faults.push_back(at_line(line) + what);
}

void note(int line, const std::string& what) { faults.push_back(at_line(line) + what); }

void run(const std::string& name, const std::function<void()>& body) {
    faults.clear();
    try {
        body();
    } catch (const Error& error) {
        faults.push_back(std::string("unexpected ombre::Error: ") + error.what());
    } catch (const std::exception& error) {
        faults.push_back(std::string("unexpected exception: ") + error.what());
    }
    if (faults.empty()) {
        ++passed;
        std::cout << "pass  " << name << "\n";
        return;
    }
    ++failed;
    std::cout << "FAIL  " << name;
    for (std::size_t index = 0; index < faults.size(); ++index) std::cout << (index ? "; " : ": ") << faults[index];
    std::cout << "\n";
}

// Expected errors
std::string expect_error(const std::string& phrase, int line, const std::function<void()>& body) {
    try {
        body();
    } catch (const Error& error) {
        std::string message = error.what();
        if (message.find(phrase) == std::string::npos)
            note(line, "the error '" + message + "' does not say '" + phrase + "'");
        return message;
    } catch (const std::exception& error) {
        note(line, std::string("wanted ombre::Error saying '") + phrase + "', got another exception: " + error.what());
        return {};
    }
    note(line, "wanted ombre::Error saying '" + phrase + "', nothing was thrown");
    return {};
}

#define EXPECT_ERROR(phrase, ...) expect_error(phrase, __LINE__, [&] { __VA_ARGS__; })

bool holds_text(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// ============================================================================
// Kit, cases and scratch files
// ============================================================================

struct Kit {
    std::string root, properties, stream_map, rules;
    std::string missing;  // why the kit cannot be used, empty when it can
};

Kit kit;
std::optional<LayerMap> kit_layers;
std::optional<RuleSet> kit_rules;

const std::string cases = (fs::path(__FILE__).parent_path().parent_path() / "cases").string();
std::string scratch_folder;

std::string case_file(const std::string& name) { return cases + "/" + name; }

std::string scratch(const std::string& name) { return scratch_folder + "/" + name; }

bool exists(const std::string& path) { return fs::exists(path); }

std::string read_text(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void find_kit() {
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root || !*pdk_root) {
        kit.missing = "PDK_ROOT is not set";
        return;
    }
    kit.root = std::string(pdk_root) + "/ihp-sg13g2";
    std::string tech = kit.root + "/libs.tech/klayout/tech/";
    kit.properties = tech + "sg13g2.lyp";
    kit.stream_map = tech + "sg13g2.map";
    kit.rules = tech + "drc/rule_decks/sg13g2_tech_default.json";
    for (const auto& path : {kit.properties, kit.stream_map, kit.rules})
        if (!exists(path)) {
            kit.missing = "the kit file " + path + " is missing";
            return;
        }
}

// A case that needs the kit fails, never skips, when the kit is not there.
void run_kit(const std::string& name, const std::function<void()>& body) {
    run(name, [&] {
        if (!kit.missing.empty()) {
            faults.push_back("cannot run: " + kit.missing);
            return;
        }
        if (!kit_layers) kit_layers = LayerMap::from_files(kit.properties, kit.stream_map);
        if (!kit_rules) kit_rules = RuleSet::from_file(kit.rules);
        body();
    });
}

// Kit numbers read directly
std::pair<int, int> kit_source(const std::string& properties, const std::string& name) {
    std::size_t at = properties.find("<name>" + name + "</name>");
    if (at == std::string::npos) return {-1, -1};
    std::size_t source = properties.find("<source>", at), end = properties.find("</properties>", at);
    if (source == std::string::npos || source > end) return {-1, -1};
    int number = -1, datatype = -1;
    if (std::sscanf(properties.c_str() + source + 8, "%d/%d", &number, &datatype) != 2) return {-1, -1};
    return {number, datatype};
}

double kit_rule(const std::string& deck, const std::string& name) {
    std::size_t at = deck.find("\"" + name + "\"");
    if (at == std::string::npos) return NAN;
    std::size_t colon = deck.find(':', at);
    return colon == std::string::npos ? NAN : std::strtod(deck.c_str() + colon + 1, nullptr);
}

// ============================================================================
// GDS reading
// ============================================================================

struct Boundary {
    int layer = -1, datatype = -1;
    Box box;
};

std::vector<Boundary> read_boundaries(const std::string& path) {
    std::string bytes = read_text(path);
    auto word = [&](std::size_t at) { return (static_cast<unsigned char>(bytes[at]) << 8) | static_cast<unsigned char>(bytes[at + 1]); };
    auto long_word = [&](std::size_t at) {
        std::uint32_t value = 0;
        for (int index = 0; index < 4; ++index) value = (value << 8) | static_cast<unsigned char>(bytes[at + index]);
        return static_cast<Coord>(static_cast<std::int32_t>(value));
    };

    std::vector<Boundary> found;
    bool inside = false;
    for (std::size_t at = 0; at + 4 <= bytes.size();) {
        std::size_t length = word(at);
        int type = word(at + 2);
        if (length < 4 || at + length > bytes.size()) break;
        if (type == 0x0800) {
            inside = true;
            found.push_back({});
        } else if (type == 0x1100) {
            inside = false;
        } else if (inside && type == 0x0D02) {
            found.back().layer = word(at + 4);
        } else if (inside && type == 0x0E02) {
            found.back().datatype = word(at + 4);
        } else if (inside && type == 0x1003 && length >= 4 + 5 * 8) {
            found.back().box = Box(long_word(at + 4), long_word(at + 8), long_word(at + 20), long_word(at + 24));
        }
        at += length;
    }
    return found;
}

// ============================================================================
// Samples
// ============================================================================

Cell sample_cell(const std::string& name = "sample") {
    Cell cell;
    cell.name = name;
    cell.site = "OmbreSite";
    cell.width = 960;
    cell.height = 3840;
    cell.add("Metal1.drawing", {0, -220, 960, 220});
    cell.add("Metal1.drawing", {400, 600, 560, 1500});
    cell.add("Metal2.drawing", {100, 1240, 860, 1440});
    cell.add("Metal2.pin", centred(480, 1340, 200, 200));
    cell.label("Metal2.text", "A", 480, 1340);
    cell.pin("VSS", Direction::inout, Use::ground, "Metal1").boxes = {{0, -220, 960, 220}};
    cell.pin("A", Direction::input, Use::signal, "Metal2").boxes = {centred(480, 1340, 200, 200), {100, 1240, 860, 1440}};
    return cell;
}

Library library_of(std::vector<Cell> cells) { return {"ombre_tests", std::move(cells)}; }

// Inverter island
RowCell inverter() {
    RowCell spec;
    spec.name = "inv_1";
    spec.islands = {{{{"VSS", "VDD"}, {"Y", "Y"}}, {{"A", 3}}}};
    spec.routes = {{"A", 3}, {"Y", 1}};
    spec.pins = {{"A", Direction::input, 1}, {"Y", Direction::output, 3}};
    return spec;
}

std::string text_of(const Box& box) {
    return "(" + std::to_string(box.x0) + " " + std::to_string(box.y0) + " " + std::to_string(box.x1) + " " + std::to_string(box.y1) + ")";
}

// ============================================================================
// Units and boxes
// ============================================================================

void test_units() {
    run("nm() rounds microns to whole nanometres", [] {
        CHECK(nm(0.16) == 160);
        CHECK(nm(3.84) == 3840);
        CHECK(nm(-0.22) == -220);
        CHECK(nm(0.0004) == 0);
        CHECK(nm(0.0006) == 1);
        CHECK(nm(0.0) == 0);
        CHECK(std::fabs(um(160) - 0.16) < 1e-12);
        CHECK(std::fabs(um(-220) + 0.22) < 1e-12);
    });

    run("on_grid() takes multiples of 5 nm on both signs", [] {
        CHECK(on_grid(0));
        CHECK(on_grid(5));
        CHECK(on_grid(-5));
        CHECK(on_grid(3840));
        CHECK(!on_grid(1));
        CHECK(!on_grid(4));
        CHECK(!on_grid(6));
        CHECK(!on_grid(-1));
        CHECK(!on_grid(-4));
        CHECK(on_grid(2147483645));
    });
}

void test_boxes() {
    run("Box orders its corners and reports its size", [] {
        Box box(300, 400, 100, 0);
        CHECK(box == Box(100, 0, 300, 400));
        CHECK(box.width() == 200);
        CHECK(box.height() == 400);
        CHECK(box.cx() == 200);
        CHECK(box.cy() == 200);
        CHECK(!box.empty());
    });

    run("Box is empty at zero width or zero height", [] {
        CHECK(Box().empty());
        CHECK(Box(0, 0, 0, 10).empty());
        CHECK(Box(0, 0, 10, 0).empty());
        CHECK(!Box(0, 0, 5, 5).empty());
    });

    run("grown, moved and mirrored boxes", [] {
        Box box(100, 200, 300, 500);
        CHECK(box.grown(10) == Box(90, 190, 310, 510));
        CHECK(box.grown(10, 20) == Box(90, 180, 310, 520));
        CHECK(box.grown(-50) == Box(150, 250, 250, 450));
        CHECK(box.moved(-100, 40) == Box(0, 240, 200, 540));
        CHECK(box.mirrored_x(0) == Box(-300, 200, -100, 500));
        CHECK(box.mirrored_x(480) == Box(660, 200, 860, 500));
        CHECK(box.mirrored_y(0) == Box(100, -500, 300, -200));
        CHECK(box.mirrored_y(1920) == Box(100, 3340, 300, 3640));
    });

    run("overlaps and touches differ at an abutment", [] {
        Box box(0, 0, 100, 100);
        CHECK(box.overlaps(Box(50, 50, 150, 150)));
        CHECK(!box.overlaps(Box(100, 0, 200, 100)));
        CHECK(box.touches(Box(100, 0, 200, 100)));
        CHECK(box.touches(Box(100, 100, 200, 200)));
        CHECK(!box.touches(Box(101, 0, 200, 100)));
        CHECK(!box.overlaps(Box(101, 0, 200, 100)));
    });

    run("contains holds at equal edges and fails 1 nm past", [] {
        Box box(0, 0, 100, 100);
        CHECK(box.contains(box));
        CHECK(box.contains(Box(10, 10, 90, 90)));
        CHECK(!box.contains(Box(0, 0, 101, 100)));
        CHECK(!box.contains(Box(-1, 0, 100, 100)));
        CHECK(!Box(10, 10, 90, 90).contains(box));
    });

    run("joined spans both boxes in either order", [] {
        Box left(0, 100, 50, 200), right(300, -20, 400, 150);
        CHECK(left.joined(right) == Box(0, -20, 400, 200));
        CHECK(right.joined(left) == Box(0, -20, 400, 200));
    });

    run("centred boxes of even and odd sizes", [] {
        CHECK(centred(480, 1340, 200, 200) == Box(380, 1240, 580, 1440));
        CHECK(centred(0, 0, 160, 160) == Box(-80, -80, 80, 80));
        Box odd = centred(0, 0, 5, 5);
        CHECK(odd.width() == 5);
        CHECK(odd.height() == 5);
    });
}

// ============================================================================
// Layers
// ============================================================================

struct PublishedLayer {
    const char* name;
    int number, datatype;
};

// The kit's published stream numbers
const PublishedLayer published_layers[] = {
    {"Activ.drawing",         1,  0},
    {"GatPoly.drawing",       5,  0},
    {"Cont.drawing",          6,  0},
    {"pSD.drawing",          14,  0},
    {"NWell.drawing",        31,  0},
    {"Metal1.drawing",        8,  0},
    {"Metal2.pin",           10,  2},
    {"prBoundary.boundary", 189,  4},
};

void test_layers() {
    run_kit("kit layers sit at their published numbers", [] {
        std::string properties = read_text(kit.properties);
        for (const auto& layer : published_layers) {
            const Layer& found = kit_layers->at(layer.name);
            auto [number, datatype] = kit_source(properties, layer.name);
            if (found.number != layer.number || found.datatype != layer.datatype)
                note(__LINE__, std::string(layer.name) + " read as " + std::to_string(found.number) + "/" + std::to_string(found.datatype));
            if (number != layer.number || datatype != layer.datatype)
                note(__LINE__, std::string(layer.name) + " is " + std::to_string(number) + "/" + std::to_string(datatype) + " in the kit's file");
            CHECK(found.name == layer.name);
        }
    });

    run_kit("kit layer table answers has() and size()", [] {
        CHECK(kit_layers->has("Metal1.drawing"));
        CHECK(kit_layers->has("Metal2.text"));
        CHECK(!kit_layers->has("Metal1"));
        CHECK(!kit_layers->has("metal1.drawing"));
        CHECK(kit_layers->size() > 100);
        CHECK(kit_layers->at("Metal1.drawing") == Layer{8, 0, ""});
        CHECK(kit_layers->at("Metal1.drawing") < kit_layers->at("Metal1.pin"));
    });

    run_kit("unknown layer name throws", [] {
        EXPECT_ERROR("the kit has no layer Metal9.drawing", kit_layers->at("Metal9.drawing"));
        EXPECT_ERROR("no layer", kit_layers->at(""));
    });

    run("small properties file and agreeing map load", [] {
        LayerMap layers = LayerMap::from_files(case_file("layers/small.lyp"), case_file("layers/small.map"));
        CHECK(layers.size() == 5);
        CHECK(layers.at("Metal2.text") == Layer{10, 25, ""});
    });

    run("missing layer properties file throws", [] {
        std::string message = EXPECT_ERROR("cannot read the layer properties file",
                                           LayerMap::from_files(case_file("layers/absent.lyp"), case_file("layers/small.map")));
        CHECK(holds_text(message, "absent.lyp"));
    });

    run("garbled layer properties file throws", [] {
        EXPECT_ERROR("is not a KLayout layer properties file",
                     LayerMap::from_files(case_file("layers/garbled.lyp"), case_file("layers/small.map")));
    });

    run("unreadable layer source throws", [] {
        EXPECT_ERROR("unreadable source '8-0'",
                     LayerMap::from_files(case_file("layers/bad_source.lyp"), case_file("layers/small.map")));
    });

    run("properties file without layers throws", [] {
        EXPECT_ERROR("names no layer", LayerMap::from_files(case_file("layers/no_layer.lyp"), case_file("layers/small.map")));
    });

    // Known bug: std::stoi throws std::out_of_range past INT_MAX, which the generators do not catch.
    run("layer number beyond int throws ombre::Error", [] {
        EXPECT_ERROR("huge_number.lyp", LayerMap::from_files(case_file("layers/huge_number.lyp"), case_file("layers/small.map")));
    });

    // Known bug: nothing bounds a layer number, and GDS keeps two bytes of it.
    run("layer number past the GDS field is refused", [] {
        std::string target = scratch("wide_number.gds");
        std::string refused;
        try {
            LayerMap layers = LayerMap::from_files(case_file("layers/wide_number.lyp"), case_file("layers/wide_number.map"));
            Cell cell;
            cell.name = "wide";
            cell.add("Metal1.drawing", {0, 0, 100, 100});
            write_gds(library_of({cell}), layers, target);
        } catch (const Error& error) {
            refused = error.what();
        }
        if (refused.empty()) {
            std::string written = "no shape";
            for (const auto& boundary : read_boundaries(target))
                written = std::to_string(boundary.layer) + "/" + std::to_string(boundary.datatype);
            note(__LINE__, "layer 65536/0 was accepted and written as " + written);
        }
        if (!refused.empty()) CHECK(!exists(target));
    });

    run("missing stream map throws", [] {
        EXPECT_ERROR("cannot read the stream layer map",
                     LayerMap::from_files(case_file("layers/small.lyp"), case_file("layers/absent.map")));
    });

    run("stream map that disagrees with the properties file throws", [] {
        std::string message = EXPECT_ERROR("puts Metal2.pin on 11/2",
                                           LayerMap::from_files(case_file("layers/small.lyp"), case_file("layers/disagree.map")));
        CHECK(holds_text(message, "disagree.map"));
    });

    run_kit("kit properties with a disagreeing map throw", [] {
        EXPECT_ERROR("puts Metal2.pin on 11/2", LayerMap::from_files(kit.properties, case_file("layers/disagree.map")));
    });

    run("unreadable stream map line throws", [] {
        EXPECT_ERROR("cannot read the line", LayerMap::from_files(case_file("layers/small.lyp"), case_file("layers/unreadable.map")));
    });

    run("stream map that names no known layer throws", [] {
        EXPECT_ERROR("agrees with no layer", LayerMap::from_files(case_file("layers/small.lyp"), case_file("layers/stranger.map")));
    });

    run("kit folder that does not exist throws", [] {
        EXPECT_ERROR("the kit folder /nonexistent/nokit does not exist", kit_root("/nonexistent/nokit"));
        EXPECT_ERROR("cannot read the layer properties file /nonexistent/nokit/", LayerMap::read("/nonexistent/nokit"));
        EXPECT_ERROR("cannot read the rule file /nonexistent/nokit/", RuleSet::read("/nonexistent/nokit"));
    });

    run_kit("kit folder comes from PDK_ROOT when none is given", [] {
        CHECK(kit_root("") == kit.root);
        CHECK(kit_root(kit.root) == kit.root);
    });
}

// ============================================================================
// Rules
// ============================================================================

void test_rules() {
    run_kit("kit rules hold their published values", [] {
        std::string deck = read_text(kit.rules);
        const RuleSet& rules = *kit_rules;
        CHECK(rules["M1_a"] == 160);
        CHECK(rules["Cnt_a"] == 160);
        CHECK(rules["M1_a"] == nm(kit_rule(deck, "M1_a")));
        CHECK(rules["Cnt_a"] == nm(kit_rule(deck, "Cnt_a")));
        CHECK(rules.value("M1_a") == kit_rule(deck, "M1_a"));
        CHECK(rules["grid"] == grid_nm);
        CHECK(rules.size() > 300);
    });

    run_kit("kit rule written as a word stays out of the table", [] {
        CHECK(!kit_rules->has("LBE_h"));
        CHECK(kit_rules->has("M1_a"));
    });

    run_kit("unknown rule name throws", [] {
        EXPECT_ERROR("has no rule M9_a", (*kit_rules)["M9_a"]);
        EXPECT_ERROR("has no rule LBE_h", kit_rules->value("LBE_h"));
    });

    run("small rule file reads and skips other keys", [] {
        RuleSet rules = RuleSet::from_file(case_file("rules/small.json"));
        CHECK(rules.size() == 6);
        CHECK(rules["M1_b"] == 180);
        CHECK(std::fabs(rules.value("area") - 0.09) < 1e-12);
        RuleSet other = RuleSet::from_file(case_file("rules/other_keys.json"));
        CHECK(other.size() == 2);
        CHECK(other["M1_a"] == 160);
    });

    run("rule on the grid passes, 3 nm off throws", [] {
        RuleSet rules = RuleSet::from_file(case_file("rules/small.json"));
        CHECK(rules["on_grid"] == 165);
        EXPECT_ERROR("rule off_grid is off the 5 nm grid", rules["off_grid"]);
        CHECK(std::fabs(rules.value("off_grid") - 0.162) < 1e-12);
    });

    run("missing rule file throws", [] {
        std::string message = EXPECT_ERROR("cannot read the rule file", RuleSet::from_file(case_file("rules/absent.json")));
        CHECK(holds_text(message, "absent.json"));
    });

    run("rule file with an unclosed object throws", [] {
        EXPECT_ERROR("the file ends early", RuleSet::from_file(case_file("rules/unclosed.json")));
        EXPECT_ERROR("an object is not closed", RuleSet::from_file(case_file("rules/unclosed_skipped.json")));
    });

    run("rule file with a value that is no number throws", [] {
        EXPECT_ERROR("rule M1_a has no number", RuleSet::from_file(case_file("rules/not_number.json")));
        EXPECT_ERROR("rule M1_a has a garbled number", RuleSet::from_file(case_file("rules/garbled_number.json")));
    });

    run("rule file with text after the end throws", [] {
        EXPECT_ERROR("text after the end", RuleSet::from_file(case_file("rules/trailing.json")));
    });

    run("rule file without drc_rules or with none throws", [] {
        EXPECT_ERROR("no drc_rules object", RuleSet::from_file(case_file("rules/no_rules.json")));
        EXPECT_ERROR("holds no rule", RuleSet::from_file(case_file("rules/empty_rules.json")));
    });

    run("rule file without the 5 nm grid throws, 1 nm either side too", [] {
        EXPECT_ERROR("does not give the 5 nm grid", RuleSet::from_file(case_file("rules/no_grid.json")));
        EXPECT_ERROR("does not give the 5 nm grid", RuleSet::from_file(case_file("rules/grid_4nm.json")));
        EXPECT_ERROR("does not give the 5 nm grid", RuleSet::from_file(case_file("rules/grid_6nm.json")));
    });
}

// ============================================================================
// GDS writer
// ============================================================================

void test_gds() {
    run_kit("write_gds writes shapes on their kit layers", [] {
        std::string target = scratch("sample.gds");
        write_gds(library_of({sample_cell()}), *kit_layers, target);
        CHECK(exists(target));
        CHECK(!exists(target + ".part"));

        // Header and end records
        std::string bytes = read_text(target);
        CHECK(bytes.size() > 8);
        CHECK(bytes.compare(0, 6, std::string("\x00\x06\x00\x02\x02\x58", 6)) == 0);
        CHECK(bytes.compare(bytes.size() - 4, 4, std::string("\x00\x04\x04\x00", 4)) == 0);

        // Boundaries in the order drawn
        auto boundaries = read_boundaries(target);
        CHECK(boundaries.size() == 4);
        if (boundaries.size() == 4) {
            CHECK(boundaries[0].layer == 8 && boundaries[0].datatype == 0);
            CHECK(boundaries[0].box == Box(0, -220, 960, 220));
            CHECK(boundaries[2].layer == 10 && boundaries[2].datatype == 0);
            CHECK(boundaries[3].layer == 10 && boundaries[3].datatype == 2);
            CHECK(boundaries[3].box == Box(380, 1240, 580, 1440));
        }
    });

    run_kit("write_gds gives equal bytes for equal input", [] {
        write_gds(library_of({sample_cell()}), *kit_layers, scratch("first.gds"));
        write_gds(library_of({sample_cell()}), *kit_layers, scratch("second.gds"));
        CHECK(read_text(scratch("first.gds")) == read_text(scratch("second.gds")));
    });

    run_kit("box on the grid passes, 1 nm off throws and writes nothing", [] {
        // On the grid
        Cell cell = sample_cell();
        cell.add("Metal1.drawing", {0, 0, 5, 5});
        write_gds(library_of({cell}), *kit_layers, scratch("on_grid.gds"));
        CHECK(exists(scratch("on_grid.gds")));

        // Each edge 1 nm off
        for (const Box& box : {Box(0, 0, 6, 5), Box(0, 0, 5, 4), Box(-1, 0, 5, 5), Box(0, 1, 5, 5)}) {
            Cell off = sample_cell();
            off.add("Metal1.drawing", box);
            std::string target = scratch("off_grid.gds");
            EXPECT_ERROR("is off the 5 nm grid", write_gds(library_of({off}), *kit_layers, target));
            if (exists(target)) note(__LINE__, "a file was left for the box " + text_of(box));
        }
    });

    run_kit("empty box throws and writes nothing", [] {
        Cell cell = sample_cell();
        EXPECT_ERROR("an empty box on Metal1.drawing", cell.add("Metal1.drawing", {0, 0, 0, 100}));
        cell.shapes.push_back({"Metal1.drawing", Box(100, 0, 100, 200)});
        std::string target = scratch("empty_box.gds");
        EXPECT_ERROR("an empty box on Metal1.drawing", write_gds(library_of({cell}), *kit_layers, target));
        CHECK(!exists(target));
    });

    run_kit("shape on an unknown layer throws and writes nothing", [] {
        Cell cell = sample_cell();
        cell.add("Metal9.drawing", {0, 0, 100, 100});
        std::string target = scratch("unknown_layer.gds");
        EXPECT_ERROR("no layer Metal9.drawing", write_gds(library_of({cell}), *kit_layers, target));
        CHECK(!exists(target));
    });

    run_kit("cell name of 32 characters passes, 33 throws", [] {
        // 32 characters
        std::string name(32, 'c');
        write_gds(library_of({sample_cell(name)}), *kit_layers, scratch("name_32.gds"));
        CHECK(exists(scratch("name_32.gds")));

        // 33 characters
        std::string target = scratch("name_33.gds");
        EXPECT_ERROR("longer than 32 characters", write_gds(library_of({sample_cell(name + "c")}), *kit_layers, target));
        CHECK(!exists(target));
    });

    run_kit("bad cell and library names throw and write nothing", [] {
        std::string target = scratch("bad_name.gds");
        EXPECT_ERROR("has a character that GDS names do not take", write_gds(library_of({sample_cell("inv 1")}), *kit_layers, target));
        EXPECT_ERROR("has a character that GDS names do not take", write_gds(library_of({sample_cell("inv-1")}), *kit_layers, target));
        EXPECT_ERROR("cell name '' is empty", write_gds(library_of({sample_cell("")}), *kit_layers, target));
        Library library = library_of({sample_cell()});
        library.name = "ombre.tests";
        EXPECT_ERROR("library name 'ombre.tests'", write_gds(library, *kit_layers, target));
        CHECK(!exists(target));
    });

    run_kit("cell twice in a library throws", [] {
        std::string target = scratch("twice.gds");
        EXPECT_ERROR("is in the library twice", write_gds(library_of({sample_cell(), sample_cell()}), *kit_layers, target));
        CHECK(!exists(target));
    });

    run_kit("placed cell that the library lacks throws and writes nothing", [] {
        Cell top = sample_cell("top");
        top.placements.push_back({"sample", 0, 0});
        top.placements.push_back({"absent", 960, 0});
        std::string target = scratch("absent_cell.gds");
        EXPECT_ERROR("places absent, which the library does not hold",
                     write_gds(library_of({sample_cell(), top}), *kit_layers, target));
        CHECK(!exists(target));
    });

    run_kit("placements of held cells are written", [] {
        Cell top = sample_cell("top");
        top.placements.push_back({"sample", 960, 0, true, false});
        top.placements.push_back({"sample", 1920, 3840, false, true});
        write_gds(library_of({sample_cell(), top}), *kit_layers, scratch("placed.gds"));
        CHECK(exists(scratch("placed.gds")));
    });

    // Known bug: placement coordinates are not checked against the grid.
    run_kit("placement off the grid throws and writes nothing", [] {
        Cell top = sample_cell("top");
        top.placements.push_back({"sample", 963, 0});
        std::string target = scratch("off_grid_placement.gds");
        EXPECT_ERROR("off the 5 nm grid", write_gds(library_of({sample_cell(), top}), *kit_layers, target));
        CHECK(!exists(target));
    });

    run_kit("coordinate at the GDS range passes, past it throws", [] {
        // Last grid point below 2^31
        Cell inside = sample_cell();
        inside.add("Metal1.drawing", {0, 0, 2147483645, 5});
        write_gds(library_of({inside}), *kit_layers, scratch("range.gds"));
        CHECK(exists(scratch("range.gds")));

        // Next grid point
        Cell beyond = sample_cell();
        beyond.add("Metal1.drawing", {0, 0, 2147483650, 5});
        std::string target = scratch("beyond_range.gds");
        EXPECT_ERROR("beyond the GDS range", write_gds(library_of({beyond}), *kit_layers, target));
        CHECK(!exists(target));
    });

    run_kit("label on an unknown layer or without text throws", [] {
        std::string target = scratch("bad_label.gds");
        Cell unknown = sample_cell();
        unknown.label("Metal9.text", "A", 0, 0);
        EXPECT_ERROR("no layer Metal9.text", write_gds(library_of({unknown}), *kit_layers, target));
        Cell blank = sample_cell();
        blank.label("Metal2.text", "", 0, 0);
        EXPECT_ERROR("an empty label", write_gds(library_of({blank}), *kit_layers, target));
        CHECK(!exists(target));
    });

    run("write_file into a missing folder throws and leaves nothing", [] {
        std::string target = scratch("absent_folder/file.txt");
        EXPECT_ERROR("cannot write", write_file(target, "text"));
        CHECK(!exists(target));
        CHECK(!exists(target + ".part"));
    });
}

// ============================================================================
// LEF writer
// ============================================================================

void test_lef() {
    run("lef_text gives size, site, pins and obstructions", [] {
        std::string text = lef_text(sample_cell(), "geom_tests");
        CHECK(holds_text(text, "# Generated by geom_tests"));
        CHECK(holds_text(text, "MACRO sample\n"));
        CHECK(holds_text(text, "  CLASS CORE ;\n"));
        CHECK(holds_text(text, "  SIZE 0.96 BY 3.84 ;\n"));
        CHECK(holds_text(text, "  SITE OmbreSite ;\n"));
        CHECK(holds_text(text, "  PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;\n"));
        CHECK(holds_text(text, "        RECT 0 -0.22 0.96 0.22 ;\n"));
        CHECK(holds_text(text, "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal2 ;\n"));
        CHECK(holds_text(text, "        RECT 0.38 1.24 0.58 1.44 ;\n        RECT 0.1 1.24 0.86 1.44 ;\n"));
        CHECK(holds_text(text, "  OBS\n      LAYER Metal1 ;\n        RECT 0.4 0.6 0.56 1.5 ;\n  END\n"));
        CHECK(!holds_text(text, "LAYER Metal2 ;\n        RECT 0.1 1.24 0.86 1.44 ;\n  END\n"));
        CHECK(holds_text(text, "END sample\n\nEND LIBRARY\n"));
    });

    run("lef_text of a cell with no site throws", [] {
        Cell cell = sample_cell();
        cell.site.clear();
        EXPECT_ERROR("sample is a row cell with no site", lef_text(cell, "geom_tests"));
        cell.block = true;
        CHECK(!holds_text(lef_text(cell, "geom_tests"), "SITE"));
    });

    run("write_lef of a cell with no site throws and writes nothing", [] {
        Cell cell = sample_cell();
        cell.site.clear();
        std::string target = scratch("no_site.lef");
        EXPECT_ERROR("with no site", write_lef(cell, target, "geom_tests"));
        CHECK(!exists(target));
    });

    run("lef_text of a cell with no size throws", [] {
        Cell cell = sample_cell();
        cell.width = 0;
        EXPECT_ERROR("has no size for its LEF", lef_text(cell, "geom_tests"));
    });

    run("lef_text with a bad pin throws", [] {
        Cell bare = sample_cell();
        bare.pin("B", Direction::input, Use::signal, "Metal2");
        EXPECT_ERROR("the pin B has no shape", lef_text(bare, "geom_tests"));

        Cell poly = sample_cell();
        poly.pin("B", Direction::input, Use::signal, "GatPoly").boxes = {{0, 0, 200, 200}};
        EXPECT_ERROR("which is no routing metal", lef_text(poly, "geom_tests"));

        Cell twice = sample_cell();
        twice.pins.push_back(twice.pins.back());
        EXPECT_ERROR("has the pin A twice", lef_text(twice, "geom_tests"));
    });

    run("write_site_lef writes the site or nothing", [] {
        std::string target = scratch("site.lef");
        write_site_lef({"OmbreSite", 480, 3840}, target, "geom_tests");
        CHECK(holds_text(read_text(target), "SITE OmbreSite\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE 0.48 BY 3.84 ;\nEND OmbreSite\n"));

        std::string bad = scratch("bad_site.lef");
        EXPECT_ERROR("the site has no name or no size", write_site_lef({"", 480, 3840}, bad, "geom_tests"));
        EXPECT_ERROR("the site has no name or no size", write_site_lef({"OmbreSite", 480, 0}, bad, "geom_tests"));
        CHECK(!exists(bad));
    });
}

// ============================================================================
// Row compiler
// ============================================================================

void test_compiler() {
    run_kit("slice template builds from the kit rules", [] {
        Template plan(*kit_rules);
        CHECK(plan.tracks.size() == 8);
        CHECK(plan.site_width == 480);
        CHECK(plan.height == 3840);
        CHECK(!plan.middle(1));
        CHECK(plan.middle(2));
        CHECK(plan.middle(4));
        CHECK(!plan.middle(5));
        CHECK(plan.pin_x(3) == 1440);
    });

    run_kit("inverter island compiles", [] {
        Template plan(*kit_rules);
        Compiled out = compile(inverter(), plan);
        const Cell& cell = out.cell;
        CHECK(cell.name == "inv_1");
        CHECK(cell.site == "OmbreSite");
        CHECK(cell.height == 3840);
        CHECK(cell.width > 0 && cell.width % 480 == 0);
        CHECK(out.columns.size() == 3);
        CHECK(out.columns.front() == 960);
        CHECK(cell.on("GatPoly.drawing").size() == 2);
        CHECK(cell.on("Via1.drawing").size() == 2);
        CHECK(cell.on("prBoundary.boundary").size() == 1);
        CHECK(cell.pins.size() == 4);

        // Signal pins
        for (const auto& pin : cell.pins) {
            if (pin.use != Use::signal) continue;
            CHECK(pin.metal == "Metal2");
            CHECK(pin.boxes.size() == 2);
            const Box& access = pin.boxes.front();
            CHECK(access.width() == 200 && access.height() == 200);
            CHECK(access.cx() % 480 == 0 && access.cx() >= 480);
            CHECK(pin.boxes.back().contains(access));
        }
        if (cell.pins.size() == 4) {
            CHECK(cell.pins[2].name == "A" && cell.pins[2].boxes.front() == centred(480, plan.tracks[3], 200, 200));
            CHECK(cell.pins[3].name == "Y" && cell.pins[3].boxes.front() == centred(1440, plan.tracks[1], 200, 200));
        }
        CHECK(holds_text(lef_text(cell, "geom_tests"), "SITE OmbreSite"));
    });

    run_kit("island with nodes not one more than gates throws", [] {
        Template plan(*kit_rules);

        // One node short
        RowCell few = inverter();
        few.islands[0].nodes.pop_back();
        EXPECT_ERROR("island 0 needs one node more than gates", compile(few, plan));

        // One node over
        RowCell many = inverter();
        many.islands[0].nodes.push_back({"VSS", "VDD"});
        EXPECT_ERROR("island 0 needs one node more than gates", compile(many, plan));

        // No gate at all
        RowCell bare = inverter();
        bare.islands[0] = {{{"VSS", "VDD"}}, {}};
        EXPECT_ERROR("needs one node more than gates", compile(bare, plan));
    });

    run_kit("pad on tracks 2 to 4 compiles, on 1 or 5 throws", [] {
        Template plan(*kit_rules);
        for (int track : {2, 4}) {
            RowCell spec = inverter();
            spec.islands[0].gates[0].pad_track = track;
            compile(spec, plan);
        }
        for (int track : {1, 5}) {
            RowCell spec = inverter();
            spec.islands[0].gates[0].pad_track = track;
            EXPECT_ERROR("the pad of gate A is not on a middle track", compile(spec, plan));
        }
    });

    run_kit("pin whose net has no track throws", [] {
        Template plan(*kit_rules);
        // Joined in Metal1 alone
        RowCell alone = inverter();
        alone.routes = {{"A", 3}, {"Y", -1}};
        EXPECT_ERROR("the pin Y has no routed track", compile(alone, plan));

        // Not routed at all
        RowCell unrouted = inverter();
        unrouted.routes = {{"A", 3}};
        EXPECT_ERROR("the pin Y has no routed track", compile(unrouted, plan));
    });

    run_kit("track past the template throws", [] {
        Template plan(*kit_rules);
        RowCell spec = inverter();
        spec.routes = {{"A", 3}, {"Y", 8}};
        EXPECT_ERROR("names track 8, which the template lacks", compile(spec, plan));
    });

    run_kit("two nets of one column that meet in Metal1 throw", [] {
        Template plan(*kit_rules);
        RowCell spec;
        spec.name = "meet";
        spec.islands = {{{{"X", "Z"}, {"VSS", "VDD"}}, {{"A", 3}}}};
        spec.routes = {{"A", 3}, {"X", 5}, {"Z", -1}};
        spec.pins = {{"A", Direction::input, 1}};
        EXPECT_ERROR("X and Z meet in Metal1 in one column of island 0", compile(spec, plan));

        // One track lower, X stops clear of Z by more than M1.b.
        spec.routes = {{"A", 3}, {"X", 4}, {"Z", -1}};
        compile(spec, plan);
    });

    run_kit("width of the least sites passes, one site fewer throws", [] {
        Template plan(*kit_rules);
        RowCell spec = inverter();
        int least = static_cast<int>(compile(spec, plan).cell.width / plan.site_width);
        spec.sites = least;
        CHECK(compile(spec, plan).cell.width == least * plan.site_width);
        spec.sites = least + 2;
        CHECK(compile(spec, plan).cell.width == (least + 2) * plan.site_width);
        spec.sites = least - 1;
        EXPECT_ERROR("needs " + std::to_string(least) + " sites", compile(spec, plan));
    });

    // Known bug: a jog is checked against the metal of its two end columns only.
    run_kit("jog across the pad of another net throws", [] {
        Template plan(*kit_rules);
        RowCell spec;
        spec.name = "jog";
        spec.islands = {{{{"Y", "VDD"}, {"Y", "VDD"}}, {{"A", 2}}}};
        spec.routes = {{"A", 3}, {"Y", -1}};
        spec.links = {{"Y", 0, 0, 2, plan.tracks[2]}};
        spec.pins = {{"A", Direction::input, 1}};
        try {
            Compiled out = compile(spec, plan);
            Coord y = plan.tracks[2];
            std::string found;
            for (const auto& box : out.cell.on("Metal1.drawing")) {
                bool jog = box.y0 == y - 80 && box.y1 == y + 80 && box.x0 < out.columns[1] && out.columns[1] < box.x1;
                bool pad = box.cx() == out.columns[1] && box.y0 <= y && y <= box.y1;
                if (jog) found += " Y jog " + text_of(box);
                else if (pad) found += " A pad " + text_of(box);
            }
            note(__LINE__, "compiled with Metal1 of Y and A overlapping:" + found);
        } catch (const Error&) {
        }
    });

    // Known bug: tracks of two nets that share one Metal2 track are never compared.
    run_kit("two nets overlapping on one track throw", [] {
        Template plan(*kit_rules);
        RowCell spec;
        spec.name = "share";
        spec.islands = {{{{"VSS", "VDD"}, {"Y", "Y"}, {"VSS", "VDD"}}, {{"A", 2}, {"B", 2}}}};
        spec.routes = {{"A", 2}, {"B", 2}, {"Y", 1}};
        spec.pins = {{"A", Direction::input, 6}, {"B", Direction::input, 1}, {"Y", Direction::output, 3}};
        try {
            Compiled out = compile(spec, plan);
            std::vector<Box> tracks = out.cell.on("Metal2.drawing");
            std::vector<Box> low;
            for (const auto& box : tracks)
                if (box.cy() == plan.tracks[2]) low.push_back(box);
            std::string found;
            for (const auto& box : low) found += " " + text_of(box);
            if (low.size() == 2 && low[0].overlaps(low[1]))
                note(__LINE__, "compiled with the A and B tracks overlapping:" + found);
            else
                note(__LINE__, "compiled; tracks at y " + std::to_string(plan.tracks[2]) + ":" + found);
        } catch (const Error&) {
        }
    });
}

}  // namespace

// ============================================================================
// Main
// ============================================================================

int main() {
    find_kit();

    // Scratch folder
    char folder[] = "/tmp/geom_tests.XXXXXX";
    if (!mkdtemp(folder)) {
        std::cout << "FAIL  scratch folder: cannot make one under /tmp\n0 passed, 1 failed\n";
        return 1;
    }
    scratch_folder = folder;

    run("test cases folder is there", [] {
        if (!fs::is_directory(cases)) note(__LINE__, "no folder " + cases);
    });

    // Cases
    test_units();
    test_boxes();
    test_layers();
    test_rules();
    test_gds();
    test_lef();
    test_compiler();

    // Summary
    fs::remove_all(scratch_folder);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
