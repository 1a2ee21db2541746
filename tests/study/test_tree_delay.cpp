// =============================================================================
// test_tree_delay.cpp : routed D2RA tree delay, ngspice beside OpenSTA
// =============================================================================
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "../unit/check.hpp"
#include "spice/corner.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"
#include "study/study.hpp"
#include "study/trees.hpp"

namespace st = zurad::study;
namespace sp = zurad::spice;
namespace fs = std::filesystem;

namespace {

constexpr double kTolerance  = 0.10;  // of the OpenSTA delay
constexpr double kPrintShare = 1e-5;  // a SPEF figure has six printed digits

fs::path build_folder() {
    const char* build = std::getenv("ZURAD_BUILD");
    return build == nullptr || *build == '\0' ? fs::path("build") : fs::path(build);
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> split(const std::string& text, char separator) {
    std::vector<std::string> parts;
    std::istringstream stream(text);
    for (std::string part; std::getline(stream, part, separator);) parts.push_back(trim(part));
    return parts;
}

std::vector<std::string> words_of(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;) words.push_back(word);
    return words;
}

bool read_number(const std::string& text, double* value) {
    const char* begin = text.c_str();
    char* end = nullptr;
    *value = std::strtod(begin, &end);
    return !text.empty() && end == begin + text.size() && std::isfinite(*value);
}

// =============================================================================
// Structural Verilog
// =============================================================================
struct Module {
    std::string name;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::vector<std::string> nets;  // ports and wires
    std::vector<st::Instance> instances;
};

// One flat module of ports, wires and cell instances with named connections
Module parse_module(const std::string& text, const std::string& source) {
    static const std::regex comment(R"(//[^\n]*)");
    static const std::regex header(R"(^module\s+(\w+)\s*\(([^()]*)\)$)");
    static const std::regex wire(R"(^wire\s+(.+)$)");
    static const std::regex instance(R"(^(\w+)\s+(\w+)\s*\((.*)\)$)");
    static const std::regex connection(R"(^\.(\w+)\s*\(\s*(\w+)\s*\)$)");
    static const std::regex port(R"(^(input|output)\s+(\w+)$)");
    static const std::regex name(R"(^\w+$)");

    Module module;
    std::set<std::string> declared;
    auto refuse = [&](const std::string& why) { throw std::invalid_argument(source + ": " + why); };
    auto declare = [&](const std::string& net) {
        if (!declared.insert(net).second) refuse("net " + net + " is declared twice");
        module.nets.push_back(net);
    };

    std::vector<std::string> statements = split(std::regex_replace(text, comment, ""), ';');
    if (statements.empty() || statements.back() != "endmodule") refuse("does not end with endmodule");
    statements.pop_back();

    std::smatch match;
    for (std::string statement : statements) {
        statement = std::regex_replace(statement, std::regex(R"(\s+)"), " ");
        if (module.name.empty()) {
            if (!std::regex_match(statement, match, header)) refuse("cannot read the module header '" + statement + "'");
            module.name = match[1].str();
            for (const auto& item : split(match[2].str(), ',')) {
                std::smatch declaration;
                if (!std::regex_match(item, declaration, port)) refuse("cannot read the port '" + item + "'");
                (declaration[1].str() == "input" ? module.inputs : module.outputs).push_back(declaration[2].str());
                declare(declaration[2].str());
            }
        } else if (std::regex_match(statement, match, wire)) {
            for (const auto& net : split(match[1].str(), ',')) {
                if (!std::regex_match(net, name)) refuse("cannot read the wire '" + net + "'");
                declare(net);
            }
        } else if (std::regex_match(statement, match, instance)) {
            st::Instance cell{match[2].str(), match[1].str(), {}};
            for (const auto& item : split(match[3].str(), ',')) {
                std::smatch pin;
                if (!std::regex_match(item, pin, connection)) refuse(cell.name + ": cannot read the connection '" + item + "'");
                if (!declared.count(pin[2].str())) refuse(cell.name + ": net " + pin[2].str() + " is not declared");
                if (!cell.pins.emplace(pin[1].str(), pin[2].str()).second) refuse(cell.name + ": pin " + pin[1].str() + " is given twice");
            }
            module.instances.push_back(cell);
        } else {
            refuse("cannot read '" + statement + "'");
        }
    }
    if (module.instances.empty()) refuse("holds no instance");
    return module;
}

// =============================================================================
// SPEF
// =============================================================================
// Total capacitance of every *D_NET in pF, by net name, with *NAME_MAP
// indices resolved and *C_UNIT applied. Every line must be read, so an
// unknown section or a garbled entry is refused with its line number.
std::map<std::string, double> parse_spef(const std::string& text, const std::string& source) {
    static const std::set<std::string> header = {"*SPEF",        "*DESIGN",    "*DATE",          "*VENDOR",  "*PROGRAM",
                                                 "*VERSION",     "*DESIGN_FLOW", "*DIVIDER",     "*DELIMITER",
                                                 "*BUS_DELIMITER", "*T_UNIT",  "*R_UNIT",        "*L_UNIT"};
    static const std::regex mapped(R"(^\s*\*(\d+)\s+(\S+)\s*$)");
    static const std::regex index(R"(^\d+$)");
    enum class Part { header, name_map, ports, net, conn, cap, res };

    Part part = Part::header;
    double unit_pf = 0;
    std::map<std::string, std::string> names;
    std::map<std::string, double> totals;
    std::string current;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    auto refuse = [&](const std::string& why) {
        throw std::invalid_argument(source + ":" + std::to_string(number) + ": " + why + ": '" + line + "'");
    };
    auto value_of = [&](const std::string& word) {
        double value = 0;
        if (!read_number(word, &value) || value < 0) refuse("'" + word + "' is no capacitance");
        return value;
    };
    auto resolve = [&](const std::string& word) {
        if (word.empty() || word[0] != '*') return word;
        const auto found = names.find(word.substr(1));
        if (found == names.end()) refuse(word + " is not in the *NAME_MAP");
        return found->second;
    };

    while (std::getline(lines, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        const auto words = words_of(line);
        if (words.empty()) continue;
        const std::string& first = words.front();
        const bool inside = !current.empty();

        if (part == Part::conn && (first == "*P" || first == "*I")) {
            if (words.size() < 3) refuse("cannot read the connection");
        } else if (header.count(first)) {
            if (inside || part != Part::header) refuse(first + " after the header");
        } else if (first == "*C_UNIT") {
            if (words.size() != 3) refuse("cannot read the unit");
            const double scale = value_of(words[1]);
            if (words[2] == "PF") {
                unit_pf = scale;
            } else if (words[2] == "FF") {
                unit_pf = scale * 1e-3;
            } else {
                refuse("unknown capacitance unit " + words[2]);
            }
        } else if (first == "*NAME_MAP" || first == "*PORTS") {
            if (inside || words.size() != 1) refuse("cannot read the section");
            part = first == "*NAME_MAP" ? Part::name_map : Part::ports;
        } else if (first == "*D_NET") {
            if (inside) refuse("*D_NET inside " + current);
            if (words.size() != 3) refuse("cannot read the net");
            if (!(unit_pf > 0)) refuse("*D_NET ahead of *C_UNIT");
            current = resolve(words[1]);
            if (totals.count(current)) refuse("net " + current + " is given twice");
            totals[current] = value_of(words[2]) * unit_pf;
            part = Part::net;
        } else if (first == "*CONN" || first == "*CAP" || first == "*RES") {
            if (!inside || words.size() != 1) refuse(first + " outside a *D_NET");
            part = first == "*CONN" ? Part::conn : first == "*CAP" ? Part::cap : Part::res;
        } else if (first == "*END") {
            if (!inside || words.size() != 1) refuse("*END outside a *D_NET");
            current.clear();
            part = Part::net;
        } else if (part == Part::name_map) {
            std::smatch match;
            if (!std::regex_match(line, match, mapped)) refuse("cannot read the name map entry");
            if (!names.emplace(match[1].str(), match[2].str()).second) refuse("*" + match[1].str() + " is mapped twice");
        } else if (part == Part::ports) {
            if (words.size() < 2 || (words[1] != "I" && words[1] != "O" && words[1] != "B")) refuse("cannot read the port");
        } else if (part == Part::cap && inside) {
            if ((words.size() != 3 && words.size() != 4) || !std::regex_match(first, index)) refuse("cannot read the capacitance");
            value_of(words.back());
        } else if (part == Part::res && inside) {
            double ohms = 0;
            if (words.size() != 4 || !std::regex_match(first, index) || !read_number(words[3], &ohms)) {
                refuse("cannot read the resistance");
            }
        } else {
            refuse("cannot read the line");
        }
    }
    if (!current.empty()) throw std::invalid_argument(source + ": ends inside *D_NET " + current);
    if (totals.empty()) throw std::invalid_argument(source + ": holds no *D_NET");
    return totals;
}

std::map<std::string, double> read_spef(const fs::path& path) {
    if (!fs::exists(path)) throw std::runtime_error("no SPEF " + path.string() + " (make trees)");
    return parse_spef(sp::read_text(path), path.string());
}

// The SPEF total of every net of the module, pF
std::map<std::string, double> lumped(const Module& module, const std::map<std::string, double>& totals,
                                     const std::string& source) {
    std::map<std::string, double> nets;
    for (const auto& net : module.nets) {
        const auto found = totals.find(net);
        if (found == totals.end()) throw std::runtime_error("net " + net + " of " + module.name + " is absent from " + source);
        nets[net] = found->second;
    }
    return nets;
}

// =============================================================================
// Deck
// =============================================================================
// Driver inputs come in pairs, inN for the true rail aN and inbN for abN.
std::string partner_of(const std::string& port) {
    static const std::regex pair(R"(^in(b?)(\d+)$)");
    std::smatch match;
    if (!std::regex_match(port, match, pair)) throw std::invalid_argument("'" + port + "' is no driver input of a tree");
    return (match[1].str().empty() ? "inb" : "in") + match[2].str();
}

bool is_complement(const std::string& port) { return port.rfind("inb", 0) == 0; }

double ramp_start_ns() { return st::kStartNs; }
double ramp_middle_ns() { return st::kStartNs + st::ramp_ns() / 2; }
double stop_ns() { return st::kStartNs + st::kWindowNs; }

struct Stimulus {
    int z_before = 0;  // levels of the root output Z
    int z_after = 0;
};

// The worst path's pair switches together, and every other pair is held
// true (aN = 1), so Z follows the path's pair alone.
Stimulus stimulus_of(const st::TreePath& path) {
    // level of inN after the ramp, and Z is aN, its inverse
    const bool true_rail = !is_complement(path.input);
    const int in_after = true_rail == path.input_rises ? 1 : 0;
    const Stimulus stimulus{in_after, 1 - in_after};
    const bool z_rises = stimulus.z_after > stimulus.z_before;
    const bool output_rises = path.output == "z" ? z_rises : !z_rises;
    if (output_rises != path.output_rises) {
        throw std::invalid_argument("the stimulus of " + path.input + (path.input_rises ? " rise" : " fall") + " moves " +
                                    path.output + (output_rises ? " up" : " down") + ", against the edge OpenSTA names");
    }
    return stimulus;
}

int output_level(const std::string& output, int z) { return output == "z" ? z : 1 - z; }

sp::Job tree_job(const Module& module, const std::map<std::string, double>& nets_pf, const st::TreePath& path,
                 const sp::Corner& corner, const std::map<std::string, st::Netlist>& netlists) {
    const double vdd = corner.vdd;
    const std::string partner = partner_of(path.input);
    stimulus_of(path);  // refuses an edge that the stimulus cannot give
    for (const auto& port : {path.input, partner}) {
        if (std::find(module.inputs.begin(), module.inputs.end(), port) == module.inputs.end()) {
            throw std::invalid_argument(module.name + " has no input " + port);
        }
    }
    if (std::find(module.outputs.begin(), module.outputs.end(), path.output) == module.outputs.end()) {
        throw std::invalid_argument(module.name + " has no output " + path.output);
    }

    sp::Job job;
    job.name = "tree_delay_" + module.name + "_" + corner.name;
    std::ostringstream deck;
    deck << "* zurad tree delay: " << module.name << " at " << corner.name << "\n" << sp::model_header(corner);
    std::set<std::string> included;
    for (const auto& instance : module.instances) {
        const auto found = netlists.find(instance.cell);
        if (found == netlists.end()) throw std::invalid_argument("no netlist given for " + instance.cell);
        if (included.insert(instance.cell).second) deck << ".include " << found->second.path << "\n";
    }

    // cells
    deck << "\n* ---- cells\n";
    deck << "vsupply supply 0 " << sp::number(vdd) << "\n";
    for (const auto& instance : module.instances) {
        const st::Netlist& netlist = netlists.at(instance.cell);
        std::map<std::string, std::string> nodes{{"VDD", "supply"}, {"VSS", "0"}};
        for (const auto& [pin, net] : instance.pins) {
            if (std::find(netlist.ports.begin(), netlist.ports.end(), pin) == netlist.ports.end()) {
                throw std::invalid_argument(instance.name + ": " + instance.cell + " has no port " + pin);
            }
            nodes[pin] = net;
        }
        deck << st::instance_line(instance.name, instance.cell, netlist, nodes);
    }

    // wiring, each net's total to ground
    deck << "\n* ---- wiring\n";
    for (const auto& net : module.nets) deck << "cwire_" << net << " " << net << " 0 " << sp::number(nets_pf.at(net)) << "p\n";
    for (const auto& output : module.outputs) deck << "cload_" << output << " " << output << " 0 " << sp::number(st::kLoadPf) << "p\n";

    // inputs
    deck << "\n* ---- inputs\n";
    for (const auto& port : module.inputs) {
        deck << "vin_" << port << " " << port << " 0 ";
        if (port == path.input || port == partner) {
            const bool rises = port == path.input ? path.input_rises : !path.input_rises;
            const double from = rises ? 0 : vdd;
            const double to = rises ? vdd : 0;
            deck << "pwl(0 " << sp::number(from) << " " << sp::nanoseconds(ramp_start_ns()) << " " << sp::number(from) << " "
                 << sp::nanoseconds(ramp_start_ns() + st::ramp_ns()) << " " << sp::number(to) << ")\n";
        } else {
            deck << sp::number(is_complement(port) ? vdd : 0) << "\n";
        }
    }

    deck << "\n.tran " << sp::nanoseconds(st::kStepNs) << " " << sp::nanoseconds(stop_ns()) << " 0 "
         << sp::nanoseconds(st::kStepNs) << "\n";
    auto want = [&](const std::string& name, const std::string& measure) {
        deck << ".meas tran " << name << " " << measure << "\n";
        job.wanted.push_back(name);
    };
    const std::string output = "v(" + path.output + ")";
    want("level_before", "find " + output + " at=" + sp::nanoseconds(ramp_start_ns() - 0.05));
    want("level_after", "find " + output + " at=" + sp::nanoseconds(stop_ns()));
    want("crossing", "when " + output + "=" + sp::number(vdd / 2) + (path.output_rises ? " rise=1" : " fall=1") +
                         " td=" + sp::nanoseconds(ramp_start_ns()));
    deck << ".end\n";
    job.deck = deck.str();
    return job;
}

double figure(const sp::Result& result, const std::string& name) {
    const auto found = result.figures.find(name);
    if (found == result.figures.end()) throw std::runtime_error(result.name + ": figure " + name + " is missing");
    if (!std::isfinite(found->second)) throw std::runtime_error(result.name + ": figure " + name + " is not finite");
    return found->second;
}

const sp::Corner& corner_named(const std::vector<sp::Corner>& corners, const std::string& name) {
    for (const auto& corner : corners) {
        if (corner.name == name) return corner;
    }
    throw std::invalid_argument("no corner " + name + " in the limits file");
}

// ---- fixtures of the refusals -------------------------------------------------------
const std::string kTinyModule =
    "module zr_tree_tiny (input in0, input inb0, output y, output z);\n"
    "  wire a0;\n"
    "  sg13g2_inv_1 drv0 (.A(in0), .Y(a0));\n"
    "  zr_d2ra_andnand2_1 g0 (.A(a0), .B(inb0), .C(a0), .D(inb0), .Y(y), .Z(z));\n"
    "endmodule\n";

std::string tiny_spef(const std::string& a0_total = "0.00125") {
    return "*SPEF \"ieee 1481-1999\"\n"
           "*DESIGN \"zr_tree_tiny\"\n"
           "*C_UNIT 1 PF\n"
           "\n"
           "*NAME_MAP\n"
           "*1 a0\n"
           "*2 in0\n"
           "\n"
           "*PORTS\n"
           "in0 I\n"
           "\n"
           "*D_NET *1 " + a0_total + "\n"
           "*CONN\n"
           "*I *3:A I *D zr_d2ra_andnand2_1\n"
           "*CAP\n"
           "1 *1:4 0.001\n"
           "2 *1:4 *2:7 0.00025\n"
           "*RES\n"
           "1 *1:4 *3:A 41.5\n"
           "*END\n"
           "\n"
           "*D_NET *2 0.75\n"
           "*CAP\n"
           "1 in0 0.75\n"
           "*END\n"
           "*D_NET inb0 0.5\n*END\n"
           "*D_NET y 2\n*END\n"
           "*D_NET z 3\n*END\n";
}

struct Scratch {
    fs::path path = fs::temp_directory_path() / ("zurad_tree_delay_" + std::to_string(::getpid()));
    Scratch() { fs::create_directories(path); }
    ~Scratch() { fs::remove_all(path); }
    fs::path write(const std::string& name, const std::string& text) const {
        std::ofstream(path / name) << text;
        return path / name;
    }
};

}  // namespace

// =============================================================================
// Refusals
// =============================================================================
TEST_CASE("tree delay reads the nets of a tiny tree and its SPEF") {
    const Module module = parse_module(kTinyModule, "tiny.v");
    CHECK(module.name == "zr_tree_tiny");
    CHECK_EQ(module.inputs.size(), std::size_t{2});
    CHECK_EQ(module.nets.size(), std::size_t{5});
    CHECK(module.instances.at(1).pins.at("Z") == "z");

    const auto nets = lumped(module, parse_spef(tiny_spef(), "tiny.spef"), "tiny.spef");
    CHECK_NEAR(nets.at("a0"), 0.00125, 1e-15);
    CHECK_NEAR(nets.at("in0"), 0.75, 1e-15);

    const auto femto = parse_spef(std::regex_replace(tiny_spef(), std::regex("1 PF"), "1 FF"), "femto.spef");
    CHECK_NEAR(femto.at("z"), 0.003, 1e-15);
}

TEST_CASE("tree delay refuses a garbled SPEF line") {
    CHECK_THROWS_WITH(parse_spef(tiny_spef("0.00125x"), "garbled.spef"), "garbled.spef:12: '0.00125x' is no capacitance");
    const std::string cap = std::regex_replace(tiny_spef(), std::regex("1 \\*1:4 0.001\n"), "1 *1:4 0.001 pF\n");
    CHECK_THROWS_WITH(parse_spef(cap, "cap.spef"), "cap.spef:16: 'pF' is no capacitance");
    const std::string stray = std::regex_replace(tiny_spef(), std::regex("\\*RES\n"), "*RES\nstray\n");
    CHECK_THROWS_WITH(parse_spef(stray, "stray.spef"), "stray.spef:19: cannot read the resistance: 'stray'");
    const std::string unmapped = std::regex_replace(tiny_spef(), std::regex("\\*D_NET \\*2"), "*D_NET *9");
    CHECK_THROWS_WITH(parse_spef(unmapped, "unmapped.spef"), "*9 is not in the *NAME_MAP");
    const std::string unit = std::regex_replace(tiny_spef(), std::regex("1 PF"), "1 NF");
    CHECK_THROWS_WITH(parse_spef(unit, "unit.spef"), "unknown capacitance unit NF");
    CHECK_THROWS_WITH(parse_spef(tiny_spef().substr(0, tiny_spef().rfind("*END")), "open.spef"), "ends inside *D_NET z");
}

TEST_CASE("tree delay refuses a net of the Verilog that the SPEF lacks") {
    const Module module = parse_module(kTinyModule, "tiny.v");
    const std::string without = std::regex_replace(tiny_spef(), std::regex("\\*D_NET inb0 0.5\n\\*END\n"), "");
    CHECK_THROWS_WITH(lumped(module, parse_spef(without, "short.spef"), "short.spef"),
                      "net inb0 of zr_tree_tiny is absent from short.spef");
}

TEST_CASE("tree delay refuses an unread Verilog statement and a missing SPEF") {
    const std::string assign = std::regex_replace(kTinyModule, std::regex("endmodule"), "assign z = a0;\nendmodule");
    CHECK_THROWS_WITH(parse_module(assign, "assign.v"), "assign.v: cannot read 'assign z = a0'");
    const std::string undeclared = std::regex_replace(kTinyModule, std::regex(" wire a0;\n"), "");
    CHECK_THROWS_WITH(parse_module(undeclared, "undeclared.v"), "drv0: net a0 is not declared");
    CHECK_THROWS_WITH(read_spef("no_such_tree.spef"), "no SPEF no_such_tree.spef (make trees)");
}

TEST_CASE("tree delay refuses a worst line that does not parse") {
    const Scratch scratch;
    const std::string path = "path  in0    fall z  rise 0.4986\n";
    CHECK_THROWS_WITH(st::read_tree_timing(scratch.write("number.txt", path + "worst in0    fall z  rise 0.4986x\n")),
                      "delay is not a number: '0.4986x'");
    CHECK_THROWS_WITH(st::read_tree_timing(scratch.write("edge.txt", path + "worst in0    down z  rise 0.4986\n")),
                      "'down' is no edge");
    CHECK_THROWS_WITH(st::read_tree_timing(scratch.path / "sta_typ.txt"), "cannot read");
}

TEST_CASE("tree delay refuses an edge that the stimulus cannot give") {
    CHECK_THROWS_WITH(stimulus_of({"in0", false, "z", false, 0.5}), "moves z up, against the edge OpenSTA names");
    CHECK_THROWS_WITH(partner_of("a0"), "'a0' is no driver input");
    CHECK(stimulus_of({"inb3", true, "y", false, 0.5}).z_after == 1);
    CHECK(stimulus_of({"in6", true, "y", true, 0.5}).z_after == 0);
}

// =============================================================================
// Worst delay of the routed D2RA tree
// =============================================================================
TEST_CASE("routed D2RA tree: ngspice on the lumped SPEF within 10% of OpenSTA at typ") {
    const auto started = std::chrono::steady_clock::now();
    const fs::path build = build_folder();
    const fs::path folder = build / "trees" / "d2ra";
    const fs::path report = folder / "sta_typ.txt";
    if (!fs::exists(report)) throw std::runtime_error("no OpenSTA report " + report.string() + " (make trees)");
    const st::TreePath path = st::read_tree_timing(report);
    const fs::path spef = folder / "zr_tree_d2ra.spef";
    const auto totals = read_spef(spef);
    const Module module = parse_module(sp::read_text(ZURAD_SOURCE_DIR "/flow/trees/zr_tree_d2ra.v"), "zr_tree_d2ra.v");
    CHECK(module.name == "zr_tree_d2ra");
    const auto nets = lumped(module, totals, spef.string());

    // Hand check on net a0 (drv0 to g0 pin A): its total must be the sum of
    // every *CAP entry under its *D_NET, ground and coupling alike, as printed.
    {
        const std::string text = sp::read_text(spef);
        CHECK(std::regex_search(text, std::regex(R"(\n\*C_UNIT 1 PF\n)")));
        std::smatch match;
        CHECK(std::regex_search(text, match, std::regex(R"(\n\*(\d+) a0\n)")));
        const auto net = text.find("\n*D_NET *" + match[1].str() + " ");
        CHECK(net != std::string::npos);
        const auto caps = text.find("\n*CAP\n", net);
        const auto res = text.find("\n*RES\n", net);
        CHECK(caps != std::string::npos && res != std::string::npos && caps < res);
        double sum = 0;
        int entries = 0;
        std::istringstream lines(text.substr(caps + 6, res - caps - 6));
        for (std::string line; std::getline(lines, line);) {
            sum += std::stod(words_of(line).back());
            ++entries;
        }
        std::cout << "hand check a0: " << entries << " *CAP entries sum to " << st::fixed(sum * 1e3, 4) << " fF, lumped "
                  << st::fixed(nets.at("a0") * 1e3, 4) << " fF\n";
        CHECK(entries > 1);
        CHECK_NEAR(nets.at("a0"), sum, kPrintShare * sum);
    }

    const auto corners = sp::read_corners(ZURAD_SOURCE_DIR "/signoff/zurad.limits.toml");
    const sp::Corner& corner = corner_named(corners, "typ");
    std::map<std::string, st::Netlist> netlists;
    for (const auto& instance : module.instances) {
        if (!netlists.count(instance.cell)) {
            netlists[instance.cell] = st::read_netlist(build / "extracted" / (instance.cell + ".spice"), instance.cell);
        }
    }

    const sp::Job job = tree_job(module, nets, path, corner, netlists);
    const sp::Result result = sp::run_job(job, build / "runs");

    // the output must sit on its rail before the ramp and reach the other one
    const Stimulus stimulus = stimulus_of(path);
    const double before = figure(result, "level_before");
    const double after = figure(result, "level_after");
    const double rail_before = output_level(path.output, stimulus.z_before) * corner.vdd;
    const double rail_after = output_level(path.output, stimulus.z_after) * corner.vdd;
    if (std::abs(before - rail_before) > st::kRailShare * corner.vdd || std::abs(after - rail_after) > st::kRailShare * corner.vdd) {
        throw std::runtime_error(path.output + " is " + st::fixed(before, 3) + " V before the ramp and " + st::fixed(after, 3) +
                                 " V at the end, not near " + st::fixed(rail_before, 2) + " V and " + st::fixed(rail_after, 2) + " V");
    }

    const double ngspice_ps = (figure(result, "crossing") * 1e9 - ramp_middle_ns()) * 1e3;
    const double sta_ps = path.ns * 1e3;
    const double ratio = ngspice_ps / sta_ps;
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::cout << "tree delay d2ra typ, " << path.input << (path.input_rises ? " rise" : " fall") << " to " << path.output
              << (path.output_rises ? " rise" : " fall") << ": ngspice " << st::fixed(ngspice_ps, 1) << " ps, OpenSTA "
              << st::fixed(sta_ps, 1) << " ps, ratio " << st::fixed(ratio, 3) << ", " << st::fixed(seconds, 1) << " s\n";
    CHECK(ngspice_ps > 0);
    CHECK_NEAR(ratio, 1.0, kTolerance);
}
