// =============================================================================
// corner.cpp : corner tables of the limits file, model headers
// =============================================================================
#include "spice/corner.hpp"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace zurad::spice {

namespace {

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

// Drops a comment that is not inside a string.
std::string uncomment(const std::string& line) {
    bool quoted = false;
    for (std::size_t i = 0; i < line.size(); ++i) {
        if (line[i] == '"') quoted = !quoted;
        if (line[i] == '#' && !quoted) return line.substr(0, i);
    }
    return line;
}

[[noreturn]] void fail(const std::string& source, int line, const std::string& message) {
    throw std::invalid_argument(source + ":" + std::to_string(line) + ": " + message);
}

double number(const std::string& value, const std::string& source, int line) {
    char* end = nullptr;
    const double result = std::strtod(value.c_str(), &end);
    if (value.empty() || end != value.c_str() + value.size()) fail(source, line, "'" + value + "' is no number");
    return result;
}

std::string quoted(const std::string& value, const std::string& source, int line) {
    if (value.size() < 2 || value.front() != '"' || value.back() != '"') {
        fail(source, line, "'" + value + "' is no quoted string");
    }
    return value.substr(1, value.size() - 2);
}

// lib = ["lib/x.lib"] holds one path here
std::string first_of_list(const std::string& value, const std::string& source, int line) {
    if (value.size() < 2 || value.front() != '[' || value.back() != ']') {
        fail(source, line, "'" + value + "' is no list");
    }
    const std::string inner = trim(value.substr(1, value.size() - 2));
    if (inner.find(',') != std::string::npos) fail(source, line, "a corner takes one lib here");
    return quoted(inner, source, line);
}

}  // namespace

std::vector<Corner> parse_corners(const std::string& text, const std::string& source) {
    std::vector<Corner> corners;
    std::vector<int> keys_seen;
    bool in_corner = false;
    int line_number = 0;
    int corner_line = 0;

    auto close = [&]() {
        if (!in_corner) return;
        const Corner& corner = corners.back();
        if (corner.name.empty() || corner.process.empty() || corner.lib.empty() || keys_seen.back() != 5) {
            fail(source, corner_line, "a corner needs name, process, vdd, temp and lib");
        }
    };

    std::istringstream lines(text);
    std::string raw;
    while (std::getline(lines, raw)) {
        ++line_number;
        const std::string line = trim(uncomment(raw));
        if (line.empty()) continue;
        if (line.front() == '[') {
            close();
            in_corner = line == "[[corner]]";
            if (in_corner) {
                corners.emplace_back();
                keys_seen.push_back(0);
                corner_line = line_number;
            }
            continue;
        }
        if (!in_corner) continue;

        const auto equals = line.find('=');
        if (equals == std::string::npos) fail(source, line_number, "no key = value");
        const std::string key = trim(line.substr(0, equals));
        const std::string value = trim(line.substr(equals + 1));
        Corner& corner = corners.back();
        if (key == "name") {
            corner.name = quoted(value, source, line_number);
        } else if (key == "process") {
            corner.process = quoted(value, source, line_number);
        } else if (key == "vdd") {
            corner.vdd = number(value, source, line_number);
        } else if (key == "temp") {
            corner.temp = number(value, source, line_number);
        } else if (key == "lib") {
            corner.lib = first_of_list(value, source, line_number);
        } else {
            fail(source, line_number, "unknown corner key '" + key + "'");
        }
        ++keys_seen.back();
    }
    close();
    if (corners.empty()) throw std::invalid_argument(source + ": no [[corner]] table");
    return corners;
}

std::vector<Corner> read_corners(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return parse_corners(text.str(), path);
}

std::string model_header(const Corner& corner) {
    if (corner.process != "tt" && corner.process != "ss" && corner.process != "ff") {
        throw std::invalid_argument("corner " + corner.name + ": no models for process '" + corner.process + "'");
    }
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0') throw std::runtime_error("PDK_ROOT is not set");
    const std::string models = std::string(root) + "/ihp-sg13g2/libs.tech/ngspice/models/";

    // the same sections as the sign-off's own decks
    std::ostringstream out;
    out << "* " << corner.name << "\n"
        << ".lib " << models << "cornerMOSlv.lib mos_" << corner.process << "\n"
        << ".lib " << models << "cornerMOShv.lib mos_" << corner.process << "\n"
        << ".lib " << models << "cornerRES.lib res_typ\n"
        << ".lib " << models << "cornerCAP.lib cap_typ\n"
        << ".lib " << models << "cornerHBT.lib hbt_typ\n"
        << ".lib " << models << "cornerDIO.lib dio_" << corner.process << "\n"
        << ".temp " << corner.temp << "\n"
        << ".param vdd=" << corner.vdd << "\n";
    return out.str();
}

std::string library_name(const Corner& corner) {
    return std::filesystem::path(corner.lib).stem().string();
}

std::string number(double value) {
    std::ostringstream out;
    out << std::setprecision(9) << value;
    return out.str();
}

std::string nanoseconds(double value) { return number(value) + "n"; }

}  // namespace zurad::spice
