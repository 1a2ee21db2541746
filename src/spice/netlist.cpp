// =============================================================================
// netlist.cpp : SPICE subcircuit reader for cell schematics
// =============================================================================
#include "spice/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <system_error>

namespace zurad::spice {

namespace {

struct Token {
    std::string text;
    int line = 0;
};

struct Statement {
    int line = 0;
    std::vector<Token> tokens;
};

[[noreturn]] void fail(const std::string& source, int line, const std::string& message) {
    throw std::invalid_argument(source + ":" + std::to_string(line) + ": " + message);
}

// -----------------------------------------------------------------------------
// Lines, comments and continuations
// -----------------------------------------------------------------------------
std::vector<Statement> split_statements(const std::string& text, const std::string& source) {
    std::vector<Statement> statements;
    std::istringstream input(text);
    std::string raw;
    int number = 0;
    while (std::getline(input, raw)) {
        ++number;
        const auto first = raw.find_first_not_of(" \t\r");
        if (first == std::string::npos || raw[first] == '*') continue;

        const bool continued = raw[first] == '+';
        std::istringstream words(raw.substr(continued ? first + 1 : first));
        std::vector<Token> tokens;
        std::string word;

        // A `$` opens a comment only at the start of a word, because extracted
        // netlists use it inside net names (net$12).
        while (words >> word && word[0] != '$') {
            const auto semicolon = word.find(';');
            if (semicolon != 0) tokens.push_back({word.substr(0, semicolon), number});
            if (semicolon != std::string::npos) break;
        }

        if (continued) {
            if (statements.empty()) fail(source, number, "continuation line with nothing to continue");
            auto& previous = statements.back().tokens;
            previous.insert(previous.end(), tokens.begin(), tokens.end());
        } else if (!tokens.empty()) {
            statements.push_back({number, tokens});
        }
    }
    return statements;
}

// -----------------------------------------------------------------------------
// Parameter values
// -----------------------------------------------------------------------------
geom::Coord parse_length(const std::string& key, const std::string& value, int line,
                         const std::string& source) {
    const std::string field = key + "=" + value;
    const char* end = value.data() + value.size();
    double mantissa = 0.0;
    const auto [rest, error] = std::from_chars(value.data(), end, mantissa);
    if (error != std::errc() || !std::isfinite(mantissa)) fail(source, line, "bad number " + field);

    const std::string suffix = lower(std::string(rest, end));
    double nm_per_unit = 0.0;
    if (suffix.empty())        nm_per_unit = 1e9;
    else if (suffix == "meg")  nm_per_unit = 1e15;
    else if (suffix == "k")    nm_per_unit = 1e12;
    else if (suffix == "m")    nm_per_unit = 1e6;
    else if (suffix == "u")    nm_per_unit = 1e3;
    else if (suffix == "n")    nm_per_unit = 1.0;
    else if (suffix == "p")    nm_per_unit = 1e-3;
    else if (suffix == "f")    nm_per_unit = 1e-6;
    else fail(source, line, "bad number " + field);

    const double nm = mantissa * nm_per_unit;
    const double whole = std::round(nm);
    if (whole < 1.0) fail(source, line, field + " must be at least 1 nm");
    if (whole > 1e9) fail(source, line, field + " is out of range");
    if (std::abs(nm - whole) > 1e-6) fail(source, line, field + " is not a whole nanometre");
    return static_cast<geom::Coord>(whole);
}

int parse_fingers(const std::string& value, int line, const std::string& source) {
    const char* end = value.data() + value.size();
    int fingers = 0;
    const auto [rest, error] = std::from_chars(value.data(), end, fingers);
    if (error != std::errc() || rest != end || fingers < 1) {
        fail(source, line, "ng=" + value + " must be a positive integer");
    }
    return fingers;
}

// -----------------------------------------------------------------------------
// Device lines
// -----------------------------------------------------------------------------
Device parse_device(const Statement& statement, const std::string& source) {
    const auto& tokens = statement.tokens;
    const std::string& name = tokens[0].text;
    const char prefix = static_cast<char>(std::tolower(static_cast<unsigned char>(name[0])));
    if (prefix != 'x' && prefix != 'm') fail(source, statement.line, name + " is not a transistor");

    std::size_t fields = 1;
    while (fields < tokens.size() && tokens[fields].text.find('=') == std::string::npos) ++fields;
    if (fields != 6) {
        fail(source, statement.line,
             name + " has " + std::to_string(fields - 1) +
                 " fields before its parameters, expected drain gate source bulk model");
    }

    Device device;
    device.name = name;
    device.drain = tokens[1].text;
    device.gate = tokens[2].text;
    device.source = tokens[3].text;
    device.bulk = tokens[4].text;
    device.model = lower(tokens[5].text);
    if (device.model == "sg13_lv_nmos") {
        device.channel = Channel::n;
    } else if (device.model == "sg13_lv_pmos") {
        device.channel = Channel::p;
    } else {
        fail(source, tokens[5].line, "unknown model " + tokens[5].text);
    }

    std::vector<std::string> seen;
    for (std::size_t i = fields; i < tokens.size(); ++i) {
        const Token& token = tokens[i];
        const auto equals = token.text.find('=');
        if (equals == std::string::npos) {
            fail(source, token.line, "expected name=value after the model, found " + token.text);
        }
        const std::string key = lower(token.text.substr(0, equals));
        const std::string value = token.text.substr(equals + 1);
        if (std::find(seen.begin(), seen.end(), key) != seen.end()) {
            fail(source, token.line, key + " given twice for " + name);
        }
        seen.push_back(key);

        if (key == "w") {
            device.width_nm = parse_length(key, value, token.line, source);
        } else if (key == "l") {
            device.length_nm = parse_length(key, value, token.line, source);
        } else if (key == "ng") {
            device.fingers = parse_fingers(value, token.line, source);
        } else if (key == "m") {
            if (value != "1") {
                fail(source, token.line,
                     "m=" + value +
                         " is not supported because the layout engine draws one device per schematic line");
            }
        } else {
            fail(source, token.line, "unknown parameter " + token.text.substr(0, equals));
        }
    }

    if (device.width_nm == 0) fail(source, statement.line, name + " has no w");
    if (device.length_nm == 0) fail(source, statement.line, name + " has no l");
    return device;
}

}  // namespace

// -----------------------------------------------------------------------------
// Subcircuit
// -----------------------------------------------------------------------------
const Device* Subcircuit::find(const std::string& device_name) const {
    for (const auto& device : devices) {
        if (device.name == device_name) return &device;
    }
    return nullptr;
}

bool Subcircuit::is_port(const std::string& net) const {
    return std::find(ports.begin(), ports.end(), net) != ports.end();
}

// -----------------------------------------------------------------------------
// Reading
// -----------------------------------------------------------------------------
Subcircuit parse_subcircuit(const std::string& text, const std::string& cell, const std::string& source) {
    Subcircuit subcircuit;
    subcircuit.name = cell;
    subcircuit.source = source;
    int opened = 0;
    bool inside = false;

    for (const auto& statement : split_statements(text, source)) {
        const auto& tokens = statement.tokens;
        const std::string keyword = lower(tokens[0].text);

        // Header of the wanted cell
        if (!inside) {
            if (keyword != ".subckt" || tokens.size() < 2 || tokens[1].text != cell) continue;
            if (opened != 0) {
                fail(source, statement.line,
                     ".subckt " + cell + " appears again, first at line " + std::to_string(opened));
            }
            opened = statement.line;
            inside = true;
            for (std::size_t i = 2; i < tokens.size(); ++i) {
                if (subcircuit.is_port(tokens[i].text)) {
                    fail(source, tokens[i].line, "port " + tokens[i].text + " listed twice");
                }
                subcircuit.ports.push_back(tokens[i].text);
            }
            if (subcircuit.ports.empty()) fail(source, statement.line, ".subckt " + cell + " has no ports");
            continue;
        }

        // Body and end
        if (keyword == ".ends") {
            if (tokens.size() > 1 && tokens[1].text != cell) {
                fail(source, statement.line, ".ends " + tokens[1].text + " closes .subckt " + cell);
            }
            inside = false;
            continue;
        }
        if (keyword[0] == '.') fail(source, statement.line, tokens[0].text + " inside .subckt " + cell);

        Device device = parse_device(statement, source);
        if (subcircuit.find(device.name) != nullptr) {
            fail(source, statement.line, "device " + device.name + " appears twice");
        }
        subcircuit.devices.push_back(std::move(device));
    }

    if (inside) fail(source, opened, ".subckt " + cell + " has no .ends");
    if (opened == 0) throw std::invalid_argument(source + ": no .subckt " + cell);
    return subcircuit;
}

Subcircuit read_subcircuit(const std::string& path, const std::string& cell) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return parse_subcircuit(text.str(), cell, path);
}

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string read_text(const std::filesystem::path& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

std::vector<std::string> subcircuit_ports(const std::filesystem::path& netlist, const std::string& cell) {
    std::ifstream file(netlist);
    if (!file) throw std::runtime_error("cannot read " + netlist.string());
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        if (lower(keyword) != ".subckt" || name != cell) continue;
        std::vector<std::string> ports;
        for (std::string port; words >> port;) {
            if (port.find('=') != std::string::npos) break;
            ports.push_back(port);
        }
        return ports;
    }
    throw std::invalid_argument(netlist.string() + ": no .subckt " + cell);
}

}  // namespace zurad::spice
