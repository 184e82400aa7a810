// ----------------------------------------------------------------------------
// cell.cpp     cells, pins and files written whole
// ----------------------------------------------------------------------------
#include "ombre/geom.hpp"

#include <algorithm>
#include <cerrno>
#include <cstring>
#include <filesystem>
#include <fcntl.h>
#include <fstream>
#include <iterator>
#include <sys/stat.h>
#include <unistd.h>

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

// ============================================================================
// Files written whole
// ============================================================================

namespace {

std::string reason() { return std::strerror(errno); }

// A path's folder is compared by device and inode, so that a.gds, ./a.gds and
// a path through a linked folder name one entry.
struct Entry {
    bool found = false;        // folder looked up
    dev_t device = 0;
    ino_t inode = 0;
    std::string name;          // else the whole path

    bool operator==(const Entry& other) const {
        return found == other.found && device == other.device && inode == other.inode && name == other.name;
    }
};

Entry entry_of(const std::string& path) {
    namespace fs = std::filesystem;
    fs::path given(path);
    std::string name = given.filename().string();
    std::string folder = given.parent_path().empty() ? std::string(".") : given.parent_path().string();
    if (name.empty() || name == "." || name == "..") {
        folder = path;  // a folder itself
        name.clear();
    }
    Entry entry;
    struct stat info {};
    if (stat(folder.c_str(), &info) == 0) {
        entry.found = true;
        entry.device = info.st_dev;
        entry.inode = info.st_ino;
        entry.name = name;
    } else {
        std::error_code ignored;
        entry.name = fs::absolute(given, ignored).lexically_normal().string();
    }
    return entry;
}

// One output
struct Target {
    std::string path;
    const std::string* text = nullptr;
    Entry entry;
    std::string temporary;     // empty until made
    std::string kept;          // old file, set aside
    bool moved = false;
};

// Free name beside a path
template <typename Make>
std::string free_name(const std::string& path, const std::string& suffix, const std::vector<Target>& targets, Make make) {
    for (int count = 0; count < 1000; ++count) {
        std::string name = path + suffix + (count ? "." + std::to_string(count) : std::string());
        Entry entry = entry_of(name);
        if (std::any_of(targets.begin(), targets.end(), [&](const Target& target) { return target.entry == entry; })) continue;
        if (make(name)) return name;
        if (errno != EEXIST) return {};
    }
    errno = EEXIST;
    return {};
}

bool write_all(int file, const std::string& text) {
    const char* at = text.data();
    std::size_t left = text.size();
    while (left > 0) {
        ssize_t done = ::write(file, at, left);
        if (done < 0) {
            if (errno == EINTR) continue;
            return false;
        }
        at += done;
        left -= static_cast<std::size_t>(done);
    }
    return true;
}

// Copy when linking fails
bool copy_file(const std::string& from, const std::string& to) {
    std::ifstream in(from, std::ios::binary);
    if (!in) return false;
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    if (in.bad()) {
        errno = EIO;
        return false;
    }
    int file = ::open(to.c_str(), O_WRONLY | O_CREAT | O_EXCL, 0666);
    if (file < 0) return false;
    bool written = write_all(file, text);
    int saved = errno;
    if (::close(file) != 0 && written) {
        saved = errno;
        written = false;
    }
    if (!written) {
        ::unlink(to.c_str());
        errno = saved;
    }
    return written;
}

// Rollback, with its troubles
std::string undo(std::vector<Target>& targets) {
    std::string trouble;
    for (auto target = targets.rbegin(); target != targets.rend(); ++target) {
        if (target->moved && target->kept.empty()) {
            if (::unlink(target->path.c_str()) != 0)
                trouble += "; could not remove the new " + target->path + ": " + reason();
        } else if (target->moved) {
            if (::rename(target->kept.c_str(), target->path.c_str()) != 0)
                trouble += "; could not put back the old " + target->path + ", which stays as " + target->kept + ": " + reason();
        } else {
            if (!target->temporary.empty()) ::unlink(target->temporary.c_str());
            if (!target->kept.empty()) ::unlink(target->kept.c_str());
        }
    }
    return trouble;
}

// ----------------------------------------------------------- special files

std::string kind_of(const std::string& path, mode_t mode) {
    if (S_ISDIR(mode)) return "a directory";
    if (S_ISFIFO(mode)) return "a named pipe";
    if (S_ISCHR(mode)) return "a character device";
    if (S_ISBLK(mode)) return "a block device";
    if (S_ISSOCK(mode)) return "a socket";
    if (S_ISLNK(mode)) {
        std::error_code failed;
        std::string target = std::filesystem::read_symlink(path, failed).string();
        return failed ? "a symbolic link" : "a symbolic link to " + target;
    }
    return "of another kind";
}

// Only a free name or a regular file is written. A pipe, device, folder or link
// is refused, because a rename would put a regular file in its place.
std::string refusal(const std::string& path) {
    struct stat info {};
    if (lstat(path.c_str(), &info) != 0)
        return errno == ENOENT ? std::string() : "cannot look up the output " + path + ": " + reason();
    if (S_ISREG(info.st_mode)) return {};
    return "the output " + path + " is " + kind_of(path, info.st_mode) + ", not a regular file, so nothing is written";
}

}  // namespace

void write_file(const std::string& path, const std::string& text) { write_files({{path, text}}); }

void write_files(const std::vector<std::pair<std::string, std::string>>& files) {
    write_files(files, [](const std::string& from, const std::string& to) { return ::rename(from.c_str(), to.c_str()); });
}

void write_files(const std::vector<std::pair<std::string, std::string>>& files, const Move& move) {
    std::vector<Target> targets;
    for (const auto& [path, text] : files) {
        Target target;
        target.path = path;
        target.text = &text;
        target.entry = entry_of(path);
        for (const auto& other : targets)
            if (other.entry == target.entry)
                throw Error("the output file " + other.path + " is given twice" +
                            (other.path == path ? std::string() : " (also as " + path + ")"));
        targets.push_back(target);
    }

    // Special files refused
    for (const auto& target : targets) {
        std::string why = refusal(target.path);
        if (!why.empty()) throw Error(why);
    }

    // Temporary files first
    for (auto& target : targets) {
        int file = -1;
        target.temporary = free_name(target.path, ".part", targets, [&](const std::string& name) {
            file = ::open(name.c_str(), O_WRONLY | O_CREAT | O_EXCL, 0666);
            return file >= 0;
        });
        bool written = !target.temporary.empty() && write_all(file, *target.text);
        int saved = errno;
        if (file >= 0 && ::close(file) != 0 && written) {
            saved = errno;
            written = false;
        }
        if (!written) {
            undo(targets);
            throw Error("cannot write " + target.path + ": " + std::strerror(saved));
        }
    }

    // Old files kept aside
    for (auto& target : targets) {
        struct stat info {};
        if (lstat(target.path.c_str(), &info) != 0 || S_ISDIR(info.st_mode)) continue;
        target.kept = free_name(target.path, ".old", targets, [&](const std::string& name) {
            if (::link(target.path.c_str(), name.c_str()) == 0) return true;
            if (errno == EEXIST) return false;
            return copy_file(target.path, name);
        });
        if (target.kept.empty()) {
            std::string failure = reason();
            undo(targets);
            throw Error("cannot keep the old " + target.path + " aside: " + failure);
        }
    }

    // Moves into place
    for (auto& target : targets) {
        if (move(target.temporary, target.path) != 0) {
            std::string why = reason();
            std::string trouble = undo(targets);
            throw Error("cannot move the new file to " + target.path + ": " + why + trouble);
        }
        target.moved = true;
        target.temporary.clear();
    }
    for (const auto& target : targets)
        if (!target.kept.empty()) ::unlink(target.kept.c_str());
}

}  // namespace ombre
