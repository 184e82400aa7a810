// ----------------------------------------------------------------------------
// rules.cpp     rule values from the kit's DRC deck
// ----------------------------------------------------------------------------
#include "ombre/geom.hpp"

#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>

namespace ombre {

namespace {

// drc_rules object reader
class Reader {
public:
    Reader(std::string text, std::string path) : text_(std::move(text)), path_(std::move(path)) {}

    std::map<std::string, double> rules() {
        expect('{');
        std::map<std::string, double> found;
        bool seen = false;
        while (true) {
            std::string key = string();
            expect(':');
            if (key == "drc_rules") {
                found = numbers();
                seen = true;
            } else {
                skip_value();
            }
            if (peek() == ',') { ++at_; continue; }
            expect('}');
            break;
        }
        blank();
        if (at_ != text_.size()) fail("text after the end");
        if (!seen) fail("no drc_rules object");
        return found;
    }

private:
    std::map<std::string, double> numbers() {
        std::map<std::string, double> found;
        expect('{');
        if (peek() == '}') { ++at_; return found; }
        while (true) {
            std::string key = string();
            expect(':');
            // A few rules hold a word such as "No value" and are left out.
            if (peek() == '"') string();
            else found[key] = number(key);
            if (peek() == ',') { ++at_; continue; }
            expect('}');
            return found;
        }
    }

    double number(const std::string& key) {
        blank();
        std::size_t start = at_;
        while (at_ < text_.size() && (std::isdigit(static_cast<unsigned char>(text_[at_])) ||
                                     std::string("+-.eE").find(text_[at_]) != std::string::npos))
            ++at_;
        if (start == at_) fail("rule " + key + " has no number");
        try {
            std::size_t used = 0;
            double value = std::stod(text_.substr(start, at_ - start), &used);
            if (used != at_ - start || !std::isfinite(value)) fail("rule " + key + " has a garbled number");
            return value;
        } catch (const std::logic_error&) {
            fail("rule " + key + " has a garbled number");
        }
        return 0;
    }

    void skip_value() {
        blank();
        char c = peek();
        if (c == '"') { string(); return; }
        if (c == '{' || c == '[') {
            char close = c == '{' ? '}' : ']';
            int depth = 0;
            for (; at_ < text_.size(); ++at_) {
                if (text_[at_] == c) ++depth;
                if (text_[at_] == close && --depth == 0) { ++at_; return; }
            }
            fail("an object is not closed");
        }
        number("value");
    }

    std::string string() {
        expect('"');
        std::size_t end = text_.find('"', at_);
        if (end == std::string::npos) fail("a string is not closed");
        std::string value = text_.substr(at_, end - at_);
        at_ = end + 1;
        return value;
    }

    void expect(char c) {
        if (peek() != c) fail(std::string("expected '") + c + "'");
        ++at_;
    }

    char peek() {
        blank();
        if (at_ >= text_.size()) fail("the file ends early");
        return text_[at_];
    }

    void blank() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    }

    [[noreturn]] void fail(const std::string& why) {
        throw Error(path_ + ": " + why + " at byte " + std::to_string(at_));
    }

    std::string text_, path_;
    std::size_t at_ = 0;
};

}  // namespace

RuleSet RuleSet::read(const std::string& kit_root) {
    return from_file(kit_root + "/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json");
}

RuleSet RuleSet::from_file(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("cannot read the rule file " + path);
    std::ostringstream text;
    text << in.rdbuf();
    RuleSet rules;
    rules.values_ = Reader(text.str(), path).rules();
    if (rules.values_.empty()) throw Error(path + " holds no rule");
    if (!rules.has("grid") || std::fabs(rules.value("grid") * 1000.0 - static_cast<double>(grid_nm)) > 1e-6)
        throw Error(path + " does not give the 5 nm grid that the core draws on");
    return rules;
}

Coord RuleSet::operator[](const std::string& rule) const {
    Coord value = nm(this->value(rule));
    if (!on_grid(value)) throw Error("rule " + rule + " is off the 5 nm grid");
    return value;
}

double RuleSet::value(const std::string& rule) const {
    auto found = values_.find(rule);
    if (found == values_.end()) throw Error("the kit's DRC deck has no rule " + rule);
    return found->second;
}

bool RuleSet::has(const std::string& rule) const { return values_.count(rule) != 0; }

}  // namespace ombre
