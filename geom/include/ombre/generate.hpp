// ----------------------------------------------------------------------------
// generate.hpp     command line shared by the cell generators and ombre_site
// ----------------------------------------------------------------------------
#pragma once

#include "ombre/row.hpp"

#include <map>

namespace ombre {

struct Option {
    std::string name;          // such as --gds
    std::string value;         // what the value is, such as FILE
    std::string meaning;
    bool optional = false;
};

// A command line of options that each take one value. --help prints the usage
// on stdout and exits 0. Any other mistake (an unknown option, a missing or
// repeated value) prints why and the usage on stderr and exits 2.
class CommandLine {
public:
    CommandLine(int argc, char** argv, std::string summary, std::vector<Option> options);

    const std::string& program() const { return program_; }  // the name it was run under, without its folder
    std::string value(const std::string& option) const;       // "" when not given
    std::string usage() const;
    [[noreturn]] void refuse(const std::string& why) const;   // exits 2 as for any other mistake

private:
    std::string program_, summary_;
    std::vector<Option> options_;
    std::map<std::string, std::string> values_;
};

// The kit folder from --kit, or else $PDK_ROOT/ihp-sg13g2; throws if it is missing.
std::string kit_root(const std::string& given);

// The main of a cell generator: reads the kit, builds one cell and writes its
// GDS and LEF, or leaves both paths as they were on an error (see write_files).
// Exits 2 on a command line mistake and returns 1 on any other error.
int generate(int argc, char** argv, Cell (*make)(const SliceTemplate&));

}  // namespace ombre
