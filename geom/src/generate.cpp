// ----------------------------------------------------------------------------
// generate.cpp     command line shared by the cell generators and ombre_site
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

#include <algorithm>
#include <cstdlib>
#include <iostream>
#include <sys/stat.h>

namespace ombre {

namespace {

bool is_folder(const std::string& path) {
    struct stat info {};
    return stat(path.c_str(), &info) == 0 && S_ISDIR(info.st_mode);
}

}  // namespace

// ============================================================================
// Command line
// ============================================================================

CommandLine::CommandLine(int argc, char** argv, std::string summary, std::vector<Option> options)
    : summary_(std::move(summary)), options_(std::move(options)) {
    std::string path = argc > 0 && argv[0] ? argv[0] : "generator";
    program_ = path.substr(path.find_last_of('/') + 1);
    options_.push_back({"--help", "", "print this text and exit", true});

    for (int at = 1; at < argc; ++at) {
        std::string word = argv[at];
        if (word == "--help") {
            std::cout << usage();
            std::exit(0);
        }
        auto known = std::find_if(options_.begin(), options_.end(), [&](const Option& option) { return option.name == word; });
        if (known == options_.end()) refuse("unknown option " + word);
        // A value like an option means none was given.
        if (at + 1 >= argc || std::string(argv[at + 1]).rfind("--", 0) == 0) refuse("the option " + word + " needs a value");
        if (values_.count(word)) refuse("the option " + word + " is given twice");
        values_[word] = argv[++at];
    }
}

std::string CommandLine::value(const std::string& option) const {
    auto found = values_.find(option);
    return found == values_.end() ? std::string() : found->second;
}

std::string CommandLine::usage() const {
    std::string synopsis = "usage: " + program_, lines;
    std::size_t widest = 0;
    for (const auto& option : options_) widest = std::max(widest, option.name.size() + 1 + option.value.size());
    for (const auto& option : options_) {
        std::string word = option.name + (option.value.empty() ? "" : " " + option.value);
        if (option.name != "--help") synopsis += option.optional ? " [" + word + "]" : " " + word;
        lines += "  " + word + std::string(widest + 2 - word.size(), ' ') + option.meaning + "\n";
    }
    return synopsis + "\n" + summary_ + "\n" + lines;
}

void CommandLine::refuse(const std::string& why) const {
    std::cerr << program_ << ": " << why << "\n" << usage();
    std::exit(2);
}

// ============================================================================
// Kit and generators
// ============================================================================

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

int generate(int argc, char** argv, Cell (*make)(const SliceTemplate&)) {
    std::string name = argc > 0 && argv[0] ? argv[0] : "generator";
    name = name.substr(name.find_last_of('/') + 1);
    CommandLine line(argc, argv, "Writes the layout (GDS) and abstract (LEF) of the cell " + name + ".",
                     {{"--kit", "DIR", "the IHP SG13G2 kit, $PDK_ROOT/ihp-sg13g2 when not given", true},
                      {"--gds", "FILE", "the GDS file to write"},
                      {"--lef", "FILE", "the LEF file to write"}});
    std::string gds = line.value("--gds"), lef = line.value("--lef");
    if (gds.empty() || lef.empty()) line.refuse("both --gds and --lef are needed");

    try {
        std::string root = kit_root(line.value("--kit"));
        LayerMap layers = LayerMap::read(root);
        RuleSet rules = RuleSet::read(root);
        SliceTemplate slice(rules);
        Library library{"ombre_pulse", {make(slice)}};
        write_files({{gds, gds_bytes(library, layers)}, {lef, lef_text(library.cells.front(), line.program())}});
    } catch (const Error& error) {
        std::cerr << line.program() << ": error: " << error.what() << "\n";
        return 1;
    }
    return 0;
}

}  // namespace ombre
