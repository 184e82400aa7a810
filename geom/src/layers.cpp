// ----------------------------------------------------------------------------
// layers.cpp     the kit's layer table from sg13g2.lyp and sg13g2.map
// ----------------------------------------------------------------------------
#include "ombre/geom.hpp"

#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <tuple>

namespace ombre {

namespace {

std::string slurp(const std::string& path, const std::string& what) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("cannot read the " + what + " " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// Signed 16-bit in GDS
int layer_number(long value, const std::string& where, const std::string& name) {
    if (value < 0 || value > 32767) throw Error(where + ": layer " + name + " has a number beyond the GDS range");
    return static_cast<int>(value);
}

int layer_number(const std::string& text, const std::string& where, const std::string& name) {
    return layer_number(text.size() > 5 ? 32768L : std::stol(text), where, name);
}

std::string tag(const std::string& block, const std::string& name) {
    std::smatch found;
    std::regex pattern("<" + name + ">([^<]*)</" + name + ">");
    return std::regex_search(block, found, pattern) ? found[1].str() : std::string();
}

}  // namespace

const std::vector<std::string>& drawn_layers() {
    static const std::vector<std::string> names = {
        "Activ.drawing",  "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "NWell.drawing",
        "Metal1.drawing", "Metal1.pin",      "Metal1.text",  "Via1.drawing",
        "Metal2.drawing", "Metal2.pin",      "Metal2.text",  "prBoundary.boundary"};
    return names;
}

bool Layer::operator<(const Layer& other) const {
    return std::tie(number, datatype) < std::tie(other.number, other.datatype);
}

bool Layer::operator==(const Layer& other) const {
    return number == other.number && datatype == other.datatype;
}

LayerMap LayerMap::read(const std::string& kit_root) {
    std::string tech = kit_root + "/libs.tech/klayout/tech/";
    return from_files(tech + "sg13g2.lyp", tech + "sg13g2.map", drawn_layers());
}

LayerMap LayerMap::from_files(const std::string& properties_path, const std::string& stream_map_path,
                              const std::vector<std::string>& needed) {
    LayerMap map;
    std::map<std::pair<int, int>, std::string> named;  // number and datatype to name
    auto pair_text = [](const Layer& layer) { return std::to_string(layer.number) + "/" + std::to_string(layer.datatype); };

    // Layer properties
    std::string text = slurp(properties_path, "layer properties file");
    if (text.find("<layer-properties>") == std::string::npos)
        throw Error(properties_path + " is not a KLayout layer properties file");
    std::regex block("<properties>([\\s\\S]*?)</properties>");
    std::regex source("^\\s*(\\d+)/(\\d+)\\s*$");
    for (std::sregex_iterator it(text.begin(), text.end(), block), end; it != end; ++it) {
        std::string body = (*it)[1].str();
        std::string name = tag(body, "name"), where = tag(body, "source");
        if (name.empty() || where.empty()) continue;
        std::smatch numbers;
        if (!std::regex_match(where, numbers, source))
            throw Error(properties_path + ": layer " + name + " has an unreadable source '" + where + "'");
        Layer layer{layer_number(numbers[1], properties_path, name), layer_number(numbers[2], properties_path, name), name};

        // Unique names and pairs
        auto given = map.layers_.find(name);
        if (given != map.layers_.end() && !(given->second == layer))
            throw Error(properties_path + ": layer " + name + " is given twice, as " + pair_text(given->second) +
                        " and as " + pair_text(layer));
        auto [owner, fresh] = named.insert({{layer.number, layer.datatype}, name});
        if (!fresh && owner->second != name)
            throw Error(properties_path + ": layers " + owner->second + " and " + name + " both sit on " + pair_text(layer));
        map.layers_[name] = layer;
    }
    if (map.layers_.empty()) throw Error(properties_path + " names no layer");
    for (const auto& name : needed)
        if (!map.has(name)) throw Error(properties_path + " has no layer " + name + ", which the core draws");

    // Stream map against the properties
    std::istringstream lines(slurp(stream_map_path, "stream layer map"));
    std::string line;
    std::size_t checked = 0;
    while (std::getline(lines, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream words(line);
        std::string name, purposes;
        int number = -1, datatype = -1;
        if (!(words >> name >> purposes >> number >> datatype)) {
            if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
            throw Error(stream_map_path + ": cannot read the line '" + line + "'");
        }
        std::string purpose = purposes.find("LEFOBS") != std::string::npos ? "" :
                              datatype == 0 ? "drawing" : datatype == 2 ? "pin" : "";
        layer_number(number, stream_map_path, name);
        layer_number(datatype, stream_map_path, name);
        if (purpose.empty() || name == "NAME") continue;
        auto known = map.layers_.find(name + "." + purpose);
        if (known == map.layers_.end()) continue;
        if (known->second.number != number || known->second.datatype != datatype)
            throw Error(stream_map_path + " puts " + known->first + " on " + std::to_string(number) + "/" +
                        std::to_string(datatype) + ", the properties file elsewhere");
        ++checked;
    }
    if (checked == 0) throw Error(stream_map_path + " agrees with no layer of the properties file");
    return map;
}

const Layer& LayerMap::at(const std::string& name) const {
    auto found = layers_.find(name);
    if (found == layers_.end()) throw Error("the kit has no layer " + name);
    return found->second;
}

bool LayerMap::has(const std::string& name) const { return layers_.count(name) != 0; }

}  // namespace ombre
