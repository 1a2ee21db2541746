// =============================================================================
// netlist.cpp : diffusion nodes of extracted cells
// =============================================================================
#include <algorithm>
#include <sstream>
#include <stdexcept>

#include "spice/netlist.hpp"
#include "strike/strike.hpp"

namespace zurad::strike {

namespace fs = std::filesystem;
using spice::lower;

namespace {

bool supply(const std::string& net) {
    const std::string name = lower(net);
    return name == "vdd" || name == "vss";
}

Node& node_of(std::vector<Node>& nodes, const std::string& net) {
    for (auto& node : nodes) {
        if (node.net == net) return node;
    }
    nodes.push_back({net, false, false});
    return nodes.back();
}

std::vector<std::string> words_of(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> words;
    for (std::string word; in >> word;) words.push_back(word);
    return words;
}

}  // namespace

// ---- reading ----------------------------------------------------------------------
Extracted parse_extracted(const std::string& text, const std::string& cell, const std::string& source) {
    Extracted netlist;
    netlist.cell = cell;
    netlist.path = source;
    std::istringstream lines(text);
    int number = 0;
    bool inside = false, header = false, closed = false;
    auto fail = [&](const std::string& message) {
        throw std::invalid_argument(source + ":" + std::to_string(number) + ": " + message);
    };

    for (std::string line; std::getline(lines, line);) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        const auto words = words_of(line);
        if (words.empty() || words[0][0] == '*') continue;
        const std::string keyword = lower(words[0]);

        if (!inside) {
            if (keyword == ".subckt" && words.size() > 1 && words[1] == cell) {
                if (closed) fail(".subckt " + cell + " appears twice");
                inside = header = true;
                netlist.ports.assign(words.begin() + 2, words.end());
            }
            continue;
        }
        if (header && words[0][0] == '+') {
            netlist.ports.insert(netlist.ports.end(), words.begin() + 1, words.end());
            continue;
        }
        header = false;
        if (keyword == ".ends") {
            inside = false;
            closed = true;
            continue;
        }
        if (keyword[0] == '.') fail(words[0] + " inside .subckt " + cell);
        netlist.body.push_back(line);
        if (words[0][0] == '+') continue;

        // devices: name drain gate source bulk model parameters
        const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(keyword[0])));
        if (kind != 'x' && kind != 'm') continue;
        if (words.size() < 6) fail(words[0] + " has fewer than drain, gate, source, bulk and model");
        const std::string model = lower(words[5]);
        const bool n = model.find("nmos") != std::string::npos;
        const bool p = model.find("pmos") != std::string::npos;
        if (!n && !p) fail(words[0] + ": no MOS model in " + words[5]);
        ++netlist.devices;
        for (const auto& net : {words[1], words[3]}) {
            if (supply(net)) continue;
            Node& node = node_of(netlist.nodes, net);
            node.n = node.n || n;
            node.p = node.p || p;
        }
    }

    if (inside) throw std::invalid_argument(source + ": .subckt " + cell + " has no .ends");
    if (!closed) throw std::invalid_argument(source + ": no .subckt " + cell);
    if (netlist.ports.empty()) throw std::invalid_argument(source + ": .subckt " + cell + " has no ports");
    if (netlist.devices == 0) throw std::invalid_argument(source + ": .subckt " + cell + " holds no MOS device");
    return netlist;
}

Extracted read_extracted(const fs::path& path, const std::string& cell) {
    if (!fs::exists(path)) throw std::runtime_error("no extracted netlist " + path.string() + " (signoff extract)");
    return parse_extracted(spice::read_text(path), cell, path.string());
}

// ---- subcircuit with its nodes exposed ----------------------------------------------
std::string strike_name(const std::string& cell) { return cell + "__strike"; }

std::vector<std::string> strike_ports(const Extracted& netlist) {
    std::vector<std::string> ports = netlist.ports;
    for (const auto& node : netlist.nodes) {
        if (std::find(ports.begin(), ports.end(), node.net) == ports.end()) ports.push_back(node.net);
    }
    return ports;
}

std::string strike_subckt(const Extracted& netlist) {
    std::ostringstream out;
    out << "* " << netlist.cell << " from " << netlist.path << ", internal diffusion nets as ports\n"
        << ".subckt " << strike_name(netlist.cell);
    for (const auto& port : strike_ports(netlist)) out << " " << port;
    out << "\n";
    for (const auto& line : netlist.body) out << line << "\n";
    out << ".ends " << strike_name(netlist.cell) << "\n";
    return out.str();
}

// ---- cases of a row -----------------------------------------------------------------
std::string Case::label() const { return instance + "." + node + " " + sense_name(sense); }

std::vector<Case> cases_of(const study::Row& row, const std::map<std::string, Extracted>& netlists) {
    struct Target {
        std::string instance, cell, node, net;
        bool n = false, p = false;
    };
    std::vector<Target> targets;
    for (const auto& instance : row.instances) {
        const auto found = netlists.find(instance.cell);
        if (found == netlists.end()) throw std::invalid_argument("no extracted netlist given for " + instance.cell);
        for (const auto& node : found->second.nodes) {
            std::string net = instance.name + "__" + node.net;
            if (const auto pin = instance.pins.find(node.net); pin != instance.pins.end()) {
                net = pin->second;
            } else if (std::find(found->second.ports.begin(), found->second.ports.end(), node.net) !=
                       found->second.ports.end()) {
                throw std::invalid_argument(row.title + ": port " + node.net + " of " + instance.name +
                                            " has no net in the row");
            }
            auto same = std::find_if(targets.begin(), targets.end(), [&](const Target& t) { return t.net == net; });
            if (same == targets.end()) {
                targets.push_back({instance.name, instance.cell, node.net, net, node.n, node.p});
            } else {
                same->n = same->n || node.n;
                same->p = same->p || node.p;
            }
        }
    }

    std::vector<Case> cases;
    for (const auto& target : targets) {
        if (target.n) cases.push_back({target.instance, target.cell, target.node, target.net, Sense::n});
        if (target.p) cases.push_back({target.instance, target.cell, target.node, target.net, Sense::p});
    }
    return cases;
}

}  // namespace zurad::strike
