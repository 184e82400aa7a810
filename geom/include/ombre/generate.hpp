// ----------------------------------------------------------------------------
// generate.hpp     command line shared by the cell generators and ombre_site
// ----------------------------------------------------------------------------
#pragma once

#include "ombre/row.hpp"

#include <map>

namespace ombre {

struct Option {
    std::string name;          // such as --gds
    std::string value;         // such as FILE
    std::string meaning;
    bool optional = false;
};

// One value per option
class CommandLine {
public:
    CommandLine(int argc, char** argv, std::string summary, std::vector<Option> options);

    const std::string& program() const { return program_; }  // without its folder
    std::string value(const std::string& option) const;       // "" when not given
    std::string usage() const;
    [[noreturn]] void refuse(const std::string& why) const;   // exits 2

private:
    std::string program_, summary_;
    std::vector<Option> options_;
    std::map<std::string, std::string> values_;
};

// Kit folder, else $PDK_ROOT/ihp-sg13g2
std::string kit_root(const std::string& given);

// Main of a cell generator. It returns 1 on an error with neither output
// written, and exits 2 on a command line mistake.
int generate(int argc, char** argv, Cell (*make)(const SliceTemplate&));

}  // namespace ombre
