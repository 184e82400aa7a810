// ----------------------------------------------------------------------------
// cell.cpp     cells, pins and files written whole
// ----------------------------------------------------------------------------
#include "ombre/geom.hpp"

#include <cstdio>
#include <fstream>

namespace ombre {

void Cell::add(const std::string& layer, const Box& box) {
    if (box.empty()) throw Error(name + ": an empty box on " + layer);
    shapes.push_back({layer, box});
}

void Cell::label(const std::string& layer, const std::string& text, Coord x, Coord y) {
    labels.push_back({layer, text, x, y});
}

Pin& Cell::pin(const std::string& pin_name, Direction direction, Use use, const std::string& metal) {
    for (auto& existing : pins)
        if (existing.name == pin_name) return existing;
    pins.push_back({pin_name, direction, use, metal, {}});
    return pins.back();
}

std::vector<Box> Cell::on(const std::string& layer) const {
    std::vector<Box> found;
    for (const auto& shape : shapes)
        if (shape.layer == layer) found.push_back(shape.box);
    return found;
}

const Cell& Library::find(const std::string& cell) const {
    for (const auto& one : cells)
        if (one.name == cell) return one;
    throw Error("the library " + name + " has no cell " + cell);
}

void write_file(const std::string& path, const std::string& text) { write_files({{path, text}}); }

void write_files(const std::vector<std::pair<std::string, std::string>>& files) {
    std::vector<std::string> written;
    auto discard = [&] {
        for (const auto& temporary : written) std::remove(temporary.c_str());
    };
    for (const auto& [path, text] : files) {
        std::string temporary = path + ".part";
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        if (out) written.push_back(temporary);
        if (!out || !(out << text) || !out.flush()) {
            discard();
            throw Error("cannot write " + path);
        }
    }
    for (const auto& [path, text] : files) {
        if (std::rename((path + ".part").c_str(), path.c_str()) != 0) {
            discard();
            throw Error("cannot move the new file to " + path);
        }
    }
}

}  // namespace ombre
