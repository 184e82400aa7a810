// ----------------------------------------------------------------------------
// geom_tests.cpp     unit tests of the geometry core
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <memory>
#include <optional>
#include <set>
#include <sstream>
#include <sys/socket.h>
#include <sys/stat.h>
#include <sys/un.h>
#include <unistd.h>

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
    std::string missing;  // why not usable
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

// Kit copy, one edit
std::string kit_copy(const std::string& name, const std::string& after, const std::string& from, const std::string& to) {
    std::string root = scratch(name), tech = root + "/libs.tech/klayout/tech";
    fs::create_directories(tech);
    fs::copy_file(kit.stream_map, tech + "/sg13g2.map", fs::copy_options::overwrite_existing);
    std::string properties = read_text(kit.properties);
    std::size_t start = properties.find(after);
    std::size_t at = start == std::string::npos ? start : properties.find(from, start);
    if (at == std::string::npos || (!after.empty() && at > properties.find("</properties>", start))) {
        faults.push_back("the kit's sg13g2.lyp has no " + after + " " + from);
        return {};
    }
    properties.replace(at, from.size(), to);
    std::ofstream(tech + "/sg13g2.lyp", std::ios::binary) << properties;
    return root;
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
    RowCell row;
    row.name = "inv_1";
    row.islands = {{{{"VSS", "VDD"}, {"Y", "Y"}}, {{"A", 3}}}};
    row.routes = {{"A", 3}, {"Y", 1}};
    row.pins = {{"A", Direction::input, 1}, {"Y", Direction::output, 3}};
    return row;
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

    run("two layers on one number and datatype throw", [] {
        std::string message = EXPECT_ERROR("layers Cont.drawing and Metal1.drawing both sit on 8/0",
                                           LayerMap::from_files(case_file("layers/cont_on_metal1.lyp"), case_file("layers/small.map")));
        CHECK(holds_text(message, "cont_on_metal1.lyp"));
    });

    run("layer given twice with two pairs throws", [] {
        EXPECT_ERROR("layer Metal2.pin is given twice, as 10/2 and as 10/3",
                     LayerMap::from_files(case_file("layers/name_twice.lyp"), case_file("layers/small.map")));
    });

    run("every drawn layer present passes, one missing throws", [] {
        LayerMap layers = LayerMap::from_files(case_file("layers/drawn.lyp"), case_file("layers/small.map"), drawn_layers());
        CHECK(layers.size() == drawn_layers().size());
        CHECK(layers.at("Cont.drawing") == Layer{6, 0, ""});
        std::string message = EXPECT_ERROR("has no layer Cont.drawing, which the core draws",
                                           LayerMap::from_files(case_file("layers/drawn_no_cont.lyp"), case_file("layers/small.map"), drawn_layers()));
        CHECK(holds_text(message, "drawn_no_cont.lyp"));

        // Same file without the list
        CHECK(LayerMap::from_files(case_file("layers/drawn_no_cont.lyp"), case_file("layers/small.map")).size() == drawn_layers().size() - 1);
    });

    run("drawn layer list names each layer once", [] {
        const auto& names = drawn_layers();
        std::set<std::string> seen(names.begin(), names.end());
        CHECK(seen.size() == names.size());
        CHECK(seen.count("Cont.drawing") && seen.count("Via1.drawing") && seen.count("prBoundary.boundary"));
    });

    run_kit("kit resolves each drawn layer to its own pair", [] {
        LayerMap layers = LayerMap::read(kit.root);
        std::set<std::pair<int, int>> pairs;
        for (const auto& name : drawn_layers()) {
            if (!layers.has(name)) {
                note(__LINE__, "the kit lacks " + name);
                continue;
            }
            pairs.insert({layers.at(name).number, layers.at(name).datatype});
        }
        CHECK(pairs.size() == drawn_layers().size());
    });

    // Kit copies with one edit
    run_kit("kit copy with Cont.drawing on 8/0 is refused", [] {
        std::string copy = kit_copy("colliding_kit", "<name>Cont.drawing</name>", "<source>6/0</source>", "<source>8/0</source>");
        if (!copy.empty())
            EXPECT_ERROR("layers Cont.drawing and Metal1.drawing both sit on 8/0", LayerMap::read(copy));
    });

    run_kit("kit copy without Cont.drawing is refused", [] {
        std::string copy = kit_copy("contless_kit", "", "<name>Cont.drawing</name>", "<name>Cont.drawn</name>");
        if (!copy.empty())
            EXPECT_ERROR("sg13g2.lyp has no layer Cont.drawing, which the core draws", LayerMap::read(copy));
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

    // Layer number past int
    run("layer number beyond int throws ombre::Error", [] {
        EXPECT_ERROR("huge_number.lyp", LayerMap::from_files(case_file("layers/huge_number.lyp"), case_file("layers/small.map")));
    });

    // Layer number past GDS
    run("layer number past the GDS field is refused", [] {
        EXPECT_ERROR("wide_number.lyp: layer Metal1.drawing has a number beyond the GDS range",
                     LayerMap::from_files(case_file("layers/wide_number.lyp"), case_file("layers/wide_number.map")));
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

    run_kit("shape on a kit layer the core does not draw throws", [] {
        Cell cell = sample_cell();
        cell.add("TopMetal1.drawing", {0, 0, 100, 100});
        CHECK(kit_layers->has("TopMetal1.drawing"));
        std::string target = scratch("undrawn_layer.gds");
        EXPECT_ERROR("sample: TopMetal1.drawing is not one of the layers that the core draws",
                     write_gds(library_of({cell}), *kit_layers, target));
        Cell labelled = sample_cell();
        labelled.label("TopMetal1.text", "A", 0, 0);
        EXPECT_ERROR("TopMetal1.text is not one of the layers", write_gds(library_of({labelled}), *kit_layers, target));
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

    // Placement off the grid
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
        std::string message = EXPECT_ERROR("cannot write " + target + ": ", write_file(target, "text"));
        CHECK(holds_text(message, std::strerror(ENOENT)));
        CHECK(!exists(target));
        CHECK(!exists(target + ".part"));
        CHECK(!exists(scratch("absent_folder")));
    });
}

// ============================================================================
// Files written whole
// ============================================================================

// Names in a folder, sorted
std::vector<std::string> listing(const std::string& folder) {
    std::vector<std::string> names;
    for (const auto& entry : fs::directory_iterator(folder)) names.push_back(entry.path().filename().string());
    std::sort(names.begin(), names.end());
    return names;
}

std::string fresh_folder(const std::string& name) {
    std::string folder = scratch(name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

void write_bytes(const std::string& path, const std::string& text) { std::ofstream(path, std::ios::binary) << text; }

using Names = std::vector<std::string>;

bool make_socket(const std::string& path) {
    sockaddr_un address {};
    if (path.size() >= sizeof address.sun_path) return false;
    address.sun_family = AF_UNIX;
    std::strcpy(address.sun_path, path.c_str());
    int handle = ::socket(AF_UNIX, SOCK_STREAM, 0);
    if (handle < 0) return false;
    bool bound = ::bind(handle, reinterpret_cast<sockaddr*>(&address), sizeof address) == 0;
    ::close(handle);
    return bound;
}

void test_files() {
    run("write_files writes every file and leaves no temporary", [] {
        std::string folder = fresh_folder("set");
        write_bytes(folder + "/a.gds", "old layout");
        write_files({{folder + "/a.gds", "new layout"}, {folder + "/a.lef", "new abstract"}});
        CHECK(read_text(folder + "/a.gds") == "new layout");
        CHECK(read_text(folder + "/a.lef") == "new abstract");
        CHECK(listing(folder) == Names{"a.gds", "a.lef"});
    });

    run("write_files leaves a file named like its temporary alone", [] {
        std::string folder = fresh_folder("stale");
        write_bytes(folder + "/a.gds.part", "someone's file");
        write_file(folder + "/a.gds", "layout");
        CHECK(read_text(folder + "/a.gds") == "layout");
        CHECK(read_text(folder + "/a.gds.part") == "someone's file");
        CHECK(listing(folder) == Names{"a.gds", "a.gds.part"});
    });

    run("one file given twice is refused before anything is written", [] {
        std::string folder = fresh_folder("twice");
        EXPECT_ERROR("the output file " + folder + "/x is given twice",
                     write_files({{folder + "/x", "layout"}, {folder + "/x", "abstract"}}));
        EXPECT_ERROR("is given twice (also as " + folder + "/./x)",
                     write_files({{folder + "/x", "layout"}, {folder + "/./x", "abstract"}}));
        fs::create_directories(folder + "/sub");
        EXPECT_ERROR("is given twice", write_files({{folder + "/sub/../x", "layout"}, {folder + "/x", "abstract"}}));
        fs::create_directory_symlink(folder, folder + "/sub/link");
        EXPECT_ERROR("is given twice", write_files({{folder + "/sub/link/x", "layout"}, {folder + "/x", "abstract"}}));
        CHECK(listing(folder) == Names{"sub"});

        // Relative to the working folder
        fs::path was = fs::current_path();
        fs::current_path(folder);
        EXPECT_ERROR("the output file a.gds is given twice (also as ./a.gds)",
                     write_files({{"a.gds", "layout"}, {"./a.gds", "abstract"}}));
        write_files({{"a.gds", "layout"}, {"./a.lef", "abstract"}});
        fs::current_path(was);
        CHECK(listing(folder) == Names{"a.gds", "a.lef", "sub"});
    });

    // Special outputs
    struct Special {
        std::string name, kind;
        fs::file_type type;
        std::function<void(const std::string&)> make;
    };
    const std::vector<Special> specials = {
        {"fifo", "a named pipe", fs::file_type::fifo, [](const std::string& path) { CHECK(mkfifo(path.c_str(), 0666) == 0); }},
        {"folder", "a directory", fs::file_type::directory, [](const std::string& path) { fs::create_directory(path); }},
        {"link", "a symbolic link to real.txt", fs::file_type::symlink, [](const std::string& path) { fs::create_symlink("real.txt", path); }},
        {"dangling", "a symbolic link to absent.txt", fs::file_type::symlink, [](const std::string& path) { fs::create_symlink("absent.txt", path); }},
        {"folder_link", "a symbolic link to sub", fs::file_type::symlink, [](const std::string& path) { fs::create_directory_symlink("sub", path); }},
        {"socket", "a socket", fs::file_type::socket, [](const std::string& path) { CHECK(make_socket(path)); }},
    };
    for (const auto& special : specials) {
        for (bool second : {false, true}) {
            std::string where = second ? "second" : "first";
            run("output that is " + special.kind + ", given " + where + ", is refused and nothing is written", [&] {
                std::string folder = fresh_folder("special_" + special.name + "_" + where);
                write_bytes(folder + "/real.txt", "someone's notes");
                fs::create_directory(folder + "/sub");
                write_bytes(folder + "/a.gds", "an earlier layout");
                std::string target = folder + "/" + special.name;
                special.make(target);
                std::vector<std::pair<std::string, std::string>> files = {{folder + "/a.gds", "layout"}, {target, "abstract"}};
                if (!second) std::swap(files[0], files[1]);
                EXPECT_ERROR("the output " + target + " is " + special.kind + ", not a regular file, so nothing is written",
                             write_files(files));
                CHECK(read_text(folder + "/a.gds") == "an earlier layout");
                CHECK(read_text(folder + "/real.txt") == "someone's notes");
                CHECK(fs::symlink_status(target).type() == special.type);
                CHECK(!exists(folder + "/absent.txt"));
                CHECK(listing(folder + "/sub").empty());
                Names names = {"a.gds", "real.txt", special.name, "sub"};
                std::sort(names.begin(), names.end());
                CHECK(listing(folder) == names);
            });
        }
    }

    run("write_file refuses a named pipe alone", [] {
        std::string folder = fresh_folder("lone_fifo");
        CHECK(mkfifo((folder + "/a.lef").c_str(), 0666) == 0);
        EXPECT_ERROR("the output " + folder + "/a.lef is a named pipe", write_file(folder + "/a.lef", "abstract"));
        CHECK(fs::is_fifo(folder + "/a.lef"));
        CHECK(listing(folder) == Names{"a.lef"});
    });

    run("output under a regular file cannot be looked up and is refused", [] {
        std::string folder = fresh_folder("under_file");
        write_bytes(folder + "/a.gds", "an earlier layout");
        EXPECT_ERROR("cannot look up the output " + folder + "/a.gds/a.lef: " + std::strerror(ENOTDIR),
                     write_files({{folder + "/new.gds", "layout"}, {folder + "/a.gds/a.lef", "abstract"}}));
        CHECK(listing(folder) == Names{"a.gds"});
    });

    // Failed moves
    auto failing_move = [](int failing, int error) {
        auto count = std::make_shared<int>(0);
        return [=](const std::string& from, const std::string& to) {
            if (++*count == failing) {
                errno = error;
                return -1;
            }
            return ::rename(from.c_str(), to.c_str());
        };
    };

    run("first move fails: nothing changes and no temporary stays", [&] {
        std::string folder = fresh_folder("move_first");
        write_bytes(folder + "/a.gds", "an earlier layout");
        std::string message = EXPECT_ERROR("cannot move the new file to " + folder + "/a.gds: " + std::strerror(EIO),
                                           write_files({{folder + "/a.gds", "layout"}, {folder + "/a.lef", "abstract"}},
                                                       failing_move(1, EIO)));
        CHECK(!holds_text(message, "could not"));
        CHECK(read_text(folder + "/a.gds") == "an earlier layout");
        CHECK(listing(folder) == Names{"a.gds"});
    });

    run("second move fails: a new first file goes again", [&] {
        std::string folder = fresh_folder("move_second_new");
        EXPECT_ERROR("cannot move the new file to " + folder + "/a.lef: " + std::strerror(EIO),
                     write_files({{folder + "/a.gds", "layout"}, {folder + "/a.lef", "abstract"}}, failing_move(2, EIO)));
        CHECK(listing(folder).empty());
    });

    run("third move fails: the old file comes back and the new one goes", [&] {
        std::string folder = fresh_folder("move_third");
        write_bytes(folder + "/a.gds", "an earlier layout");
        write_bytes(folder + "/site.lef", "an earlier site");
        EXPECT_ERROR("cannot move the new file to " + folder + "/site.lef: " + std::strerror(ENOSPC),
                     write_files({{folder + "/a.gds", "layout"}, {folder + "/a.lef", "abstract"}, {folder + "/site.lef", "site"}},
                                 failing_move(3, ENOSPC)));
        CHECK(read_text(folder + "/a.gds") == "an earlier layout");
        CHECK(read_text(folder + "/site.lef") == "an earlier site");
        CHECK(listing(folder) == (Names{"a.gds", "site.lef"}));
    });

    run("unwritable second target leaves the first untouched", [] {
        std::string folder = fresh_folder("missing_second");
        write_bytes(folder + "/a.gds", "an earlier layout");
        std::string message = EXPECT_ERROR("cannot write " + folder + "/absent/a.lef: " + std::strerror(ENOENT),
                                           write_files({{folder + "/a.gds", "layout"}, {folder + "/absent/a.lef", "abstract"}}));
        CHECK(read_text(folder + "/a.gds") == "an earlier layout");
        CHECK(listing(folder) == Names{"a.gds"});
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
        SliceTemplate slice(*kit_rules);
        CHECK(slice.tracks.size() == 8);
        CHECK(slice.site_width == 480);
        CHECK(slice.height == 3840);
        CHECK(!slice.is_pad_track(1));
        CHECK(slice.is_pad_track(2));
        CHECK(slice.is_pad_track(4));
        CHECK(!slice.is_pad_track(5));
        CHECK(slice.pin_x(3, 4800) == 1440);
        CHECK(slice.pin_x(-1, 4800) == 4320);
        CHECK(slice.nmos_contacts == std::vector<Coord>{slice.tracks[1]});
        CHECK((slice.pmos_contacts == std::vector<Coord>{slice.tracks[5], slice.tracks[6]}));
        CHECK(slice.sizes.activ_past_contact == 150 && slice.sizes.tie_implant_reach == 180 && slice.sizes.pad_poly_half == 150);

        // Track roles and spines
        CHECK(slice.tracks[slice.n_contact_track] == slice.nmos_contacts.front());
        CHECK((std::vector<int>{slice.low_pad_track, slice.middle_pad_track, slice.high_pad_track} == std::vector<int>{2, 3, 4}));
        CHECK(slice.tracks[slice.p_low_track] == 2700 && slice.tracks[slice.p_high_track] == 3110);
        CHECK(slice.pin_x(slice.left_spine_site, 4800) == 480 && slice.pin_x(slice.right_spine_site, 4800) == 4320);
        CHECK(slice.spine_keepout == 480 + 130 + 210);
        CHECK(slice.first_node_x == 960);
    });

    // Decap fingers
    run_kit("decap fills its gate span and keeps the side margin", [] {
        SliceTemplate slice(*kit_rules);
        Cell cell;
        cell.name = "decap";
        cell.width = 4 * slice.site_width;
        cell.height = slice.height;
        Coord reach = slice.side_margin + slice.rules["Cnt_c"] + slice.rules["Cnt_a"] + slice.rules["Cnt_f"];
        draw_decap(cell, slice, reach, cell.width - reach);
        auto activ = cell.on("Activ.drawing");
        CHECK(activ.size() == 2);
        for (const auto& box : activ) CHECK(box.x0 == slice.side_margin && box.x1 == cell.width - slice.side_margin);
        auto poly = cell.on("GatPoly.drawing");
        CHECK(poly.size() == 2);
        for (const auto& box : poly) CHECK(box.x0 == reach && box.x1 == cell.width - reach);

        Cell over;
        over.name = "decap";
        over.width = cell.width;
        over.height = slice.height;
        EXPECT_ERROR("decap: the decap reaches past the side margin", draw_decap(over, slice, reach - 5, cell.width - reach));
        EXPECT_ERROR("decap: the decap reaches past the side margin", draw_decap(over, slice, reach, cell.width - reach + 5));
    });

    run_kit("inverter island compiles", [] {
        SliceTemplate slice(*kit_rules);
        Compiled out = compile(inverter(), slice);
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
            CHECK(cell.pins[2].name == "A" && cell.pins[2].boxes.front() == centred(480, slice.tracks[3], 200, 200));
            CHECK(cell.pins[3].name == "Y" && cell.pins[3].boxes.front() == centred(1440, slice.tracks[1], 200, 200));
        }
        CHECK(holds_text(lef_text(cell, "geom_tests"), "SITE OmbreSite"));
    });

    run_kit("island with nodes not one more than gates throws", [] {
        SliceTemplate slice(*kit_rules);

        // One node short
        RowCell few = inverter();
        few.islands[0].nodes.pop_back();
        EXPECT_ERROR("island 0 needs one node more than gates", compile(few, slice));

        // One node over
        RowCell many = inverter();
        many.islands[0].nodes.push_back({"VSS", "VDD"});
        EXPECT_ERROR("island 0 needs one node more than gates", compile(many, slice));

        // No gate at all
        RowCell bare = inverter();
        bare.islands[0] = {{{"VSS", "VDD"}}, {}};
        EXPECT_ERROR("needs one node more than gates", compile(bare, slice));
    });

    run_kit("pad on tracks 2 to 4 compiles, on 1 or 5 throws", [] {
        SliceTemplate slice(*kit_rules);
        for (int track : {2, 4}) {
            RowCell row = inverter();
            row.islands[0].gates[0].pad_track = track;
            compile(row, slice);
        }
        for (int track : {1, 5}) {
            RowCell row = inverter();
            row.islands[0].gates[0].pad_track = track;
            EXPECT_ERROR("the pad of gate A is not on a pad track", compile(row, slice));
        }
    });

    run_kit("pin whose net has no track throws", [] {
        SliceTemplate slice(*kit_rules);
        // Joined in Metal1 alone
        RowCell alone = inverter();
        alone.routes = {{"A", 3}, {"Y", -1}};
        EXPECT_ERROR("the pin Y has no routed track", compile(alone, slice));

        // Not routed at all
        RowCell unrouted = inverter();
        unrouted.routes = {{"A", 3}};
        EXPECT_ERROR("the pin Y has no routed track", compile(unrouted, slice));
    });

    run_kit("track past the template throws", [] {
        SliceTemplate slice(*kit_rules);
        RowCell row = inverter();
        row.routes = {{"A", 3}, {"Y", 8}};
        EXPECT_ERROR("names track 8, which the template lacks", compile(row, slice));
    });

    run_kit("two nets of one column that meet in Metal1 throw", [] {
        SliceTemplate slice(*kit_rules);
        RowCell row;
        row.name = "meet";
        row.islands = {{{{"X", "Z"}, {"VSS", "VDD"}}, {{"A", 3}}}};
        row.routes = {{"A", 3}, {"X", 5}, {"Z", -1}};
        row.pins = {{"A", Direction::input, 1}};
        EXPECT_ERROR("X and Z meet in Metal1 in one column of island 0", compile(row, slice));

        // One track lower
        row.routes = {{"A", 3}, {"X", 4}, {"Z", -1}};
        compile(row, slice);
    });

    run_kit("width of the least sites passes, one site fewer throws", [] {
        SliceTemplate slice(*kit_rules);
        RowCell row = inverter();
        int least = static_cast<int>(compile(row, slice).cell.width / slice.site_width);
        row.sites = least;
        CHECK(compile(row, slice).cell.width == least * slice.site_width);
        row.sites = least + 2;
        CHECK(compile(row, slice).cell.width == (least + 2) * slice.site_width);
        row.sites = least - 1;
        EXPECT_ERROR("needs " + std::to_string(least) + " sites", compile(row, slice));
    });

    // Split gates
    run_kit("split gate has a pad for each side and two polys", [] {
        SliceTemplate slice(*kit_rules);
        RowCell row;
        row.name = "split";
        row.islands = {{{{"X", "X"}, {"Y", "Y"}}, {{"A", 2, "B"}}}};
        row.routes = {{"A", 1}, {"B", 6}, {"X", 3}, {"Y", 5}};
        row.pins = {{"A", Direction::input, 3}, {"B", Direction::input, 4}};
        Compiled out = compile(row, slice);
        Coord gate_x = out.columns[1];
        std::vector<Box> poly;
        for (const auto& box : out.cell.on("GatPoly.drawing"))
            if (box.x0 <= gate_x && gate_x <= box.x1) poly.push_back(box);
        CHECK(poly.size() == 4);
        int pads = 0;
        for (const auto& box : out.cell.on("Cont.drawing"))
            if (box.cx() == gate_x) ++pads;
        CHECK(pads == 2);

        // Gat.b between the pieces
        Coord low_top = 0, high_bottom = slice.height;
        for (const auto& box : poly) {
            if (box.y1 <= slice.tracks[3]) low_top = std::max(low_top, box.y1);
            else high_bottom = std::min(high_bottom, box.y0);
        }
        CHECK(high_bottom - low_top >= (*kit_rules)["Gat_b"]);
    });

    run_kit("split gate with no P net leaves the P diffusion ungated", [] {
        SliceTemplate slice(*kit_rules);
        RowCell row;
        row.name = "nmos_only";
        row.islands = {{{{"X", "VDD"}, {"VSS", "VDD"}}, {{"A", 2, ""}}}};
        row.routes = {{"A", 1}, {"X", 3}};
        row.pins = {{"A", Direction::input, 3}};
        Compiled out = compile(row, slice);
        Coord gate_x = out.columns[1];
        for (const auto& box : out.cell.on("GatPoly.drawing"))
            if (box.x0 <= gate_x && gate_x <= box.x1) CHECK(box.y1 <= slice.tracks[3]);
    });

    run_kit("split gate with no N net leaves the N diffusion ungated", [] {
        SliceTemplate slice(*kit_rules);
        RowCell row;
        row.name = "pmos_only";
        row.islands = {{{{"VSS", "X"}, {"VSS", "VDD"}}, {{"", 2, "A"}}}};
        row.routes = {{"A", 5}, {"X", 6}};
        row.pins = {{"A", Direction::input, 3}};
        Compiled out = compile(row, slice);
        Coord gate_x = out.columns[1];
        int pads = 0;
        for (const auto& box : out.cell.on("GatPoly.drawing"))
            if (box.x0 <= gate_x && gate_x <= box.x1) CHECK(box.y0 >= slice.tracks[3]);
        for (const auto& box : out.cell.on("Cont.drawing"))
            if (box.cx() == gate_x) ++pads;
        CHECK(pads == 1);
    });

    run_kit("split gate off the lowest pad track, or with one net, throws", [] {
        SliceTemplate slice(*kit_rules);
        RowCell row;
        row.name = "split";
        row.islands = {{{{"X", "X"}, {"Y", "Y"}}, {{"A", 3, "B"}}}};
        row.routes = {{"A", 1}, {"B", 6}, {"X", 3}, {"Y", 5}};
        row.pins = {{"A", Direction::input, 3}, {"B", Direction::input, 4}};
        EXPECT_ERROR("split: the N pad of split gate A is not on the lowest pad track", compile(row, slice));
        row.islands = {{{{"X", "X"}, {"Y", "Y"}}, {{"A", 2, "A"}}}};
        EXPECT_ERROR("split: split gate A has one net on both sides", compile(row, slice));
        row.islands = {{{{"X", "X"}, {"Y", "Y"}}, {{"", 2, ""}}}};
        EXPECT_ERROR("split: a split gate of island 0 has no poly on either side", compile(row, slice));
    });

    run_kit("split gate whose N net rises to a high track throws", [] {
        SliceTemplate slice(*kit_rules);
        RowCell row;
        row.name = "split";
        row.islands = {{{{"X", "X"}, {"Y", "Y"}}, {{"A", 2, "B"}}}};
        row.routes = {{"A", 6}, {"B", 7}, {"X", 3}, {"Y", 5}};
        row.pins = {{"A", Direction::input, 3}, {"B", Direction::input, 4}};
        EXPECT_ERROR("A and B meet in Metal1 in one column", compile(row, slice));
    });

    // Nodes kept apart
    run_kit("node kept apart reaches a track from each side", [] {
        SliceTemplate slice(*kit_rules);
        RowCell row;
        row.name = "apart_node";
        row.islands = {{{{"X", "X"}, {"VSS", "VDD"}, kept_apart("X")}, {{"A", 3}, {"A", 3}}}};
        row.routes = {{"X", 1}, {"X", 6}, {"A", 3}};
        row.pins = {{"A", Direction::input, 3}};
        auto node_metal = [&](const Compiled& out) {
            std::vector<Box> metal;
            for (const auto& box : out.cell.on("Metal1.drawing"))
                if (box.cx() == out.columns[node_column(2)] && box.width() == 210) metal.push_back(box);
            return metal;
        };
        auto joins_sides = [&](const std::vector<Box>& metal) {
            return std::any_of(metal.begin(), metal.end(), [&](const Box& box) {
                return box.y0 <= slice.nmos_contacts.front() && box.y1 >= slice.pmos_contacts.back();
            });
        };
        std::vector<Box> metal = node_metal(compile(row, slice));
        bool gap = false;
        for (const auto& low : metal)
            for (const auto& high : metal)
                if (low.y1 < high.y0 && high.y0 - low.y1 >= (*kit_rules)["M1_b"]) gap = true;
        CHECK(gap);
        CHECK(!joins_sides(metal));

        // Joined when not kept apart
        row.islands[0].nodes[2].apart = false;
        CHECK(joins_sides(node_metal(compile(row, slice))));

        // Nodes that cannot be apart
        for (Node node : {Node{"X", "", true}, Node{"", "X", true}, Node{"X", "Y", true}, kept_apart("VDD")}) {
            row.islands = {{{{"X", "X"}, {"VSS", "VDD"}, {"X", "X"}}, {{"A", 3}, {"A", 3}}}};
            row.islands[0].nodes[1] = node;
            EXPECT_ERROR("apart_node: node 1 of island 0 has no one signal net on both sides", compile(row, slice));
        }

        // Every node apart
        row.islands = {{{kept_apart("X"), {"VSS", "VDD"}, kept_apart("X")}, {{"A", 3}, {"A", 3}}}};
        EXPECT_ERROR("apart_node: no column joins the tracks of net X", compile(row, slice));
    });

    // Labels of inner nets
    run_kit("inner net label sits on its track at its first via", [] {
        SliceTemplate slice(*kit_rules);
        RowCell row = inverter();
        row.islands = {{{{"VSS", "VDD"}, {"Y", "Y"}, {"VSS", "VDD"}}, {{"A", 3}, {"Y", 3}}}};
        row.routes = {{"A", 2}, {"Y", 3}};
        row.pins = {{"A", Direction::input, 3}};
        row.labels = {"Y"};
        Compiled out = compile(row, slice);
        bool found = false;
        for (const auto& label : out.cell.labels)
            if (label.text == "Y") found = label.layer == "Metal2.text" && label.y == slice.tracks[3] && label.x == out.columns[2];
        CHECK(found);
        row.labels = {"Z"};
        EXPECT_ERROR("inv_1: the label Z names no routed net", compile(row, slice));
    });

    // Metal1 area
    run_kit("lone node metal grows towards its rail to keep M1.d", [] {
        SliceTemplate slice(*kit_rules);
        RowCell row;
        row.name = "area";
        row.islands = {{{{"X", "VDD"}, {"VSS", "VDD"}}, {{"A", 3}}}};
        row.routes = {{"X", 1}, {"A", 3}};
        row.pins = {{"A", Direction::input, 3}, {"X", Direction::output, 5}};
        Compiled out = compile(row, slice);
        Coord area_least = static_cast<Coord>(std::llround(kit_rules->value("M1_d") * 1e6));
        std::optional<Box> metal;
        for (const auto& box : out.cell.on("Metal1.drawing"))
            if (box.cx() == out.columns[0] && box.y1 < slice.height / 2 && box.y0 > slice.rail_half)
                metal = metal ? metal->joined(box) : box;
        CHECK(metal.has_value());
        if (!metal) return;
        CHECK(metal->width() * metal->height() >= area_least);
        CHECK(metal->y0 >= slice.rail_half + (*kit_rules)["M1_b"]);
    });

    // Nets on two tracks
    run_kit("net on two tracks joins them at a full column", [] {
        SliceTemplate slice(*kit_rules);
        RowCell row;
        row.name = "two_tracks";
        row.islands = {{{{"X", "VDD"}, {"VSS", "VDD"}, {"X", "X"}, {"VSS", "VDD"}, {"VSS", "X"}}, {{"A", 3}, {"A", 3}, {"A", 3}, {"A", 3}}}};
        row.routes = {{"X", 1}, {"X", 5}, {"A", 3}};
        row.pins = {{"X", Direction::output, 6}};
        Compiled out = compile(row, slice);
        std::vector<Coord> low, high;
        for (const auto& box : out.cell.on("Via1.drawing")) {
            if (box.cy() == slice.tracks[1]) low.push_back(box.cx());
            if (box.cy() == slice.tracks[5]) high.push_back(box.cx());
        }
        CHECK(low == std::vector<Coord>({out.columns[0], out.columns[4]}));
        CHECK(high == std::vector<Coord>({out.columns[4], out.columns[8]}));
        const Pin* pin = nullptr;
        for (const auto& candidate : out.cell.pins)
            if (candidate.name == "X") pin = &candidate;
        CHECK(pin && pin->boxes.front().cy() == slice.tracks[1]);
    });

    run_kit("net on two tracks that no column joins throws", [] {
        SliceTemplate slice(*kit_rules);
        RowCell row;
        row.name = "apart";
        row.islands = {{{{"X", "VDD"}, {"VSS", "VDD"}, {"VSS", "X"}}, {{"A", 3}, {"A", 3}}}};
        row.routes = {{"X", 1}, {"X", 5}, {"A", 3}};
        row.pins = {{"X", Direction::output, 6}};
        EXPECT_ERROR("apart: no column joins the tracks of net X", compile(row, slice));

        // Second track unreached
        row.islands = {{{{"X", "VDD"}, {"VSS", "VDD"}}, {{"A", 3}}}};
        row.routes = {{"X", 1}, {"X", 0}, {"A", 3}};
        EXPECT_ERROR("apart: net X has a track but no via on track 0", compile(row, slice));
    });

    // Spine keepouts
    run_kit("Metal2 of other nets starts one site, half a spine and Mn.b in", [] {
        SliceTemplate slice(*kit_rules);
        Coord keepout = slice.site_width + slice.spine_width / 2 + (*kit_rules)["Mn_b"];
        RowCell row;
        row.name = "clear";
        row.islands = {{{{"Y", "Y"}, {"VSS", "VDD"}}, {{"A", 3}}}};
        row.routes = {{"A", 3}, {"Y", 1}};
        row.pins = {{"A", Direction::input, 3}, {"Y", Direction::output, 4}};

        // Via exactly at the keepout
        row.first_node_x = keepout + 145;
        Compiled exact = compile(row, slice);
        CHECK(exact.columns.front() == keepout + 145);

        // 5 nm further left
        row.first_node_x = keepout + 140;
        Compiled moved = compile(row, slice);
        CHECK(moved.columns.front() == keepout + 145 + 5);
        for (const auto& box : moved.cell.on("Metal2.drawing")) CHECK(box.x0 >= keepout);
    });

    run_kit("second track of a spine net keeps the keepout", [] {
        SliceTemplate slice(*kit_rules);
        Coord keepout = slice.site_width + slice.spine_width / 2 + (*kit_rules)["Mn_b"];
        RowCell row;
        row.name = "spine_twice";
        row.islands = {{{{"Y", "Y"}, {"VSS", "VDD"}}, {{"A", 3}}}};
        row.routes = {{"Y", 1}, {"Y", 6}, {"A", 3}};
        row.pins = {{"Y", Direction::output, 1}, {"A", Direction::input, 4}};
        row.first_node_x = keepout + 140;
        Compiled out = compile(row, slice);
        for (const auto& box : out.cell.on("Metal2.drawing"))
            if (box.cy() == slice.tracks[6]) CHECK(box.x0 >= keepout);
        bool pin_reaches_spine = false;
        for (const auto& box : out.cell.on("Metal2.drawing"))
            if (box.cy() == slice.tracks[1] && box.x0 <= slice.site_width) pin_reaches_spine = true;
        CHECK(pin_reaches_spine);
    });

    run_kit("cell grows until Metal2 clears the right spine", [] {
        SliceTemplate slice(*kit_rules);
        Coord keepout = slice.site_width + slice.spine_width / 2 + (*kit_rules)["Mn_b"];
        RowCell row = inverter();
        row.pins = {{"A", Direction::input, 1}, {"Y", Direction::output, 4}};
        Compiled out = compile(row, slice);
        Coord end = 0;
        for (const auto& box : out.cell.on("Metal2.drawing")) end = std::max(end, box.x1);
        CHECK(end + keepout <= out.cell.width);
        CHECK(end + keepout > out.cell.width - slice.site_width);
    });

    run_kit("pin on the cell side throws", [] {
        SliceTemplate slice(*kit_rules);
        RowCell row = inverter();
        row.pins = {{"A", Direction::input, 1}, {"Y", Direction::output, 0}};
        EXPECT_ERROR("inv_1: the Metal2 of Y comes within Mn.b of the left spine", compile(row, slice));
    });

    // Jog across a pad
    run_kit("jog across the pad of another net throws", [] {
        SliceTemplate slice(*kit_rules);
        RowCell row;
        row.name = "jog";
        row.islands = {{{{"Y", "VDD"}, {"Y", "VDD"}}, {{"A", 2}}}};
        row.routes = {{"A", 3}, {"Y", -1}};
        row.jogs = {{"Y", 0, node_column(0), node_column(1), slice.tracks[2]}};
        row.pins = {{"A", Direction::input, 1}};
        EXPECT_ERROR("jog: the jog of Y crosses the Metal1 of A", compile(row, slice));

        // Jog under the pad
        Coord low = slice.nmos_contacts.front();
        row.jogs = {{"Y", 0, node_column(0), node_column(1), low}};
        Compiled out = compile(row, slice);
        std::optional<Box> jog, pad;
        for (const auto& box : out.cell.on("Metal1.drawing")) {
            if (box.cy() == low && box.x0 < out.columns[1] && out.columns[1] < box.x1) jog = box;
            if (box.cx() == out.columns[1] && box.y0 <= slice.tracks[2] && slice.tracks[2] <= box.y1) pad = box;
        }
        CHECK(jog && pad);
        if (!jog || !pad) return;
        Coord highest = pad->y0 - (*kit_rules)["M1_b"] - jog->height() / 2;
        CHECK(highest > low);
        row.jogs = {{"Y", 0, node_column(0), node_column(1), highest}};
        compile(row, slice);
        row.jogs = {{"Y", 0, node_column(0), node_column(1), highest + 5}};
        EXPECT_ERROR("jog: the jog of Y crosses the Metal1 of A", compile(row, slice));
    });

    // Column without a via
    run_kit("column left without a via is joined by its jog alone", [] {
        SliceTemplate slice(*kit_rules);
        RowCell row;
        row.name = "no_via";
        row.islands = {{{{"Y", "Y"}, {"Y", "Y"}}, {{"A", 3}}}};
        row.routes = {{"Y", 1}, {"A", 3}};
        row.jogs = {{"Y", 0, node_column(0), node_column(1), slice.nmos_contacts.front()}};
        row.pins = {{"A", Direction::input, 3}};
        auto vias = [&](const Compiled& out) {
            std::vector<Coord> xs;
            for (const auto& box : out.cell.on("Via1.drawing"))
                if (box.cy() == slice.tracks[1]) xs.push_back(box.cx());
            return xs;
        };
        Compiled both = compile(row, slice);
        CHECK((vias(both) == std::vector<Coord>{both.columns[node_column(0)], both.columns[node_column(1)]}));
        row.no_vias = {{0, node_column(1), "Y"}};
        Compiled one = compile(row, slice);
        CHECK((vias(one) == std::vector<Coord>{one.columns[node_column(0)]}));
    });

    // Two nets, one track
    run_kit("two nets overlapping on one track throw", [] {
        SliceTemplate slice(*kit_rules);
        RowCell row;
        row.name = "share";
        row.islands = {{{{"VSS", "VDD"}, {"Y", "Y"}, {"VSS", "VDD"}}, {{"A", 2}, {"B", 2}}}};
        row.routes = {{"A", 2}, {"B", 2}, {"Y", 1}};
        row.pins = {{"A", Direction::input, 6}, {"B", Direction::input, 1}, {"Y", Direction::output, 3}};
        EXPECT_ERROR("share: the Metal2 of B and A meet on track 2", compile(row, slice));
    });

    // Two nets, Mn.b apart
    run_kit("two nets on one track Mn.b apart compile, 5 nm closer throw", [] {
        SliceTemplate slice(*kit_rules);
        Coord space = (*kit_rules)["Mn_b"];

        // A's track ends at its via and B's starts at its pin, so the gap shrinks as the first node moves
        // right. From 695 on, A's track is long enough for Mn.d and does not grow.
        RowCell row;
        row.name = "apart";
        row.islands = {{{{"VSS", "VDD"}, {"VSS", "VDD"}, {"VSS", "VDD"}, {"VSS", "VDD"}, {"VSS", "VDD"}},
                         {{"A", 2}, {"C", 3}, {"D", 3}, {"B", 2}}}};
        row.routes = {{"A", 2}, {"B", 2}};
        row.pins = {{"A", Direction::input, 1}, {"B", Direction::input, 4}};
        Coord first = 700;
        row.first_node_x = first;
        row.sites = 12;

        auto track_gap = [&](const RowCell& cell) {
            Compiled out = compile(cell, slice);
            std::vector<Box> on_track;
            for (const auto& box : out.cell.on("Metal2.drawing"))
                if (box.cy() == slice.tracks[2]) on_track.push_back(box);
            if (on_track.size() != 2) {
                note(__LINE__, std::to_string(on_track.size()) + " Metal2 boxes on track 2, not 2");
                return Coord(0);
            }
            return on_track[1].x0 - on_track[0].x1;
        };

        // Gap follows the first node
        Coord wide = track_gap(row);
        CHECK(wide > space + 5);
        row.first_node_x = first + 5;
        CHECK(track_gap(row) == wide - 5);

        // Exactly Mn.b
        row.first_node_x = first + wide - space;
        CHECK(track_gap(row) == space);

        // Mn.b less 5 nm
        row.first_node_x = first + wide - space + 5;
        EXPECT_ERROR("apart: the Metal2 of B and A meet on track 2", compile(row, slice));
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
    test_files();
    test_lef();
    test_compiler();

    // Summary
    fs::remove_all(scratch_folder);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
