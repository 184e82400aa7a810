// ----------------------------------------------------------------------------
// ombre_site.cpp     writes the LEF of the site OmbreSite
// ----------------------------------------------------------------------------
#include "ombre/generate.hpp"

#include <iostream>

using namespace ombre;

int main(int argc, char** argv) {
    CommandLine line(argc, argv, "Writes the LEF of the site that every leaf cell stands on.",
                     {{"--kit", "DIR", "the IHP SG13G2 kit, $PDK_ROOT/ihp-sg13g2 when not given", true},
                      {"--lef", "FILE", "the LEF file to write"}});
    std::string lef = line.value("--lef");
    if (lef.empty()) line.refuse("--lef is needed");

    try {
        RuleSet rules = RuleSet::read(kit_root(line.value("--kit")));
        SliceTemplate slice(rules);
        write_file(lef, site_lef_text({slice.site_name, slice.site_width, slice.height}, line.program()));
    } catch (const Error& error) {
        std::cerr << line.program() << ": error: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
