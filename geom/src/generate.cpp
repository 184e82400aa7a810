// ----------------------------------------------------------------------------
// generate.cpp     command line shared by every cell generator
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

#include <cstdlib>
#include <iostream>
#include <sys/stat.h>

namespace ombre {

namespace {

bool is_folder(const std::string& path) {
    struct stat info {};
    return stat(path.c_str(), &info) == 0 && S_ISDIR(info.st_mode);
}

[[noreturn]] void usage(const std::string& program, const std::string& why) {
    std::cerr << program << ": " << why << "\n"
              << "usage: " << program << " [--kit DIR] --gds FILE --lef FILE [--site-lef FILE]\n";
    std::exit(2);
}

}  // namespace

std::string kit_root(const std::string& given) {
    std::string root = given;
    if (root.empty()) {
        const char* pdk_root = std::getenv("PDK_ROOT");
        if (!pdk_root || !*pdk_root) throw Error("no --kit given and PDK_ROOT is not set");
        root = std::string(pdk_root) + "/ihp-sg13g2";
    }
    if (!is_folder(root)) throw Error("the kit folder " + root + " does not exist");
    return root;
}

int generate(int argc, char** argv, Cell (*make)(const Template&)) {
    std::string program = argc > 0 ? argv[0] : "generator";
    std::string kit, gds, lef, site_lef;
    for (int at = 1; at < argc; ++at) {
        std::string word = argv[at];
        if (at + 1 >= argc) usage(program, "the option " + word + " needs a value");
        std::string value = argv[++at];
        if (word == "--kit") kit = value;
        else if (word == "--gds") gds = value;
        else if (word == "--lef") lef = value;
        else if (word == "--site-lef") site_lef = value;
        else usage(program, "unknown option " + word);
    }
    if (gds.empty() || lef.empty()) usage(program, "both --gds and --lef are needed");

    try {
        std::string root = kit_root(kit);
        LayerMap layers = LayerMap::read(root);
        RuleSet rules = RuleSet::read(root);
        Template plan(rules);
        Library library{"ombre_pulse", {make(plan)}};
        std::string name = program.substr(program.find_last_of('/') + 1);
        std::vector<std::pair<std::string, std::string>> files = {
            {gds, gds_bytes(library, layers)},
            {lef, lef_text(library.cells.front(), name)}};
        if (!site_lef.empty()) files.push_back({site_lef, site_lef_text({"OmbreSite", plan.site_width, plan.height}, name)});
        write_files(files);
    } catch (const Error& error) {
        std::cerr << program << ": error: " << error.what() << "\n";
        return 1;
    }
    return 0;
}

}  // namespace ombre
