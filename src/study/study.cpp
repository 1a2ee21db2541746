// =============================================================================
// study.cpp : rows, decks and the topology table
// =============================================================================
#include "study/study.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "lef/lef_reader.hpp"
#include "spice/netlist.hpp"
#include "strike/strike.hpp"
#include "study/trees.hpp"

namespace zurad::study {

namespace fs = std::filesystem;
using spice::lower;
using spice::read_text;

namespace {

Instance nand(const std::string& name, const std::string& out) {
    return {name, "zr_nand2_1", {{"A", "a"}, {"B", "c"}, {"Y", out}}};
}

Instance inverter() { return {"inverter", "zr_inv3_1", {{"A", "y"}, {"Y", "z"}}}; }

Row filter_row(const std::string& id, const std::string& title, const std::string& cell) {
    return {id, title, false, {nand("nand", "n"), {"filter", cell, {{"A", "n"}, {"X", "y"}}}, inverter()}, {}};
}

using spice::nanoseconds;
using spice::number;

// ---- levels of the row inputs -------------------------------------------------------
std::vector<std::string> inputs_of(const Row& row) {
    if (row.dual_rail) return {"a", "b", "c", "d"};
    return {"a", "c"};
}

int level(const std::string& pin, int a, int c) {
    if (pin == "a") return a;
    if (pin == "b") return 1 - a;
    if (pin == "c") return c;
    if (pin == "d") return 1 - c;
    throw std::invalid_argument("no row input " + pin);
}

bool moves(const std::string& pin, const Event& event) {
    return pin == event.input || (event.input == "a" && pin == "b") || (event.input == "c" && pin == "d");
}

// state before the first event
constexpr int kFirstA = 0;
constexpr int kFirstC = 1;

int state_index(int a, int c) { return 2 * a + c; }

std::string prefixed(const std::string& prefix, const std::string& net) {
    if (net == "0") return net;
    return prefix + "_" + net;
}

const Netlist& netlist_of(const std::map<std::string, Netlist>& netlists, const std::string& cell) {
    const auto found = netlists.find(cell);
    if (found == netlists.end()) throw std::invalid_argument("no netlist given for " + cell);
    return found->second;
}

// Row cells and extra elements on nets named PREFIX_net, supplied from `supply`
std::string row_copy(const Row& row, const std::map<std::string, Netlist>& netlists, const std::string& prefix,
                     const std::string& supply) {
    std::ostringstream out;
    for (const auto& instance : row.instances) {
        std::map<std::string, std::string> nodes{{"VDD", supply}, {"VSS", "0"}};
        for (const auto& [pin, net] : instance.pins) nodes[pin] = prefixed(prefix, net);
        out << instance_line(prefix + "_" + instance.name, instance.cell, netlist_of(netlists, instance.cell), nodes);
    }
    static const std::regex net(R"(\{([a-z0-9_]+)\})");
    for (const auto& line : row.extra) {
        const auto space = line.find(' ');
        out << line.substr(0, space) << "_" << prefix << std::regex_replace(line.substr(space), net, prefix + "_$1") << "\n";
    }
    for (const auto& output : {"y", "z"}) {
        out << "cload_" << prefix << "_" << output << " " << prefixed(prefix, output) << " 0 " << number(kLoadPf) << "p\n";
    }
    return out.str();
}

std::string driver_line(const std::string& name, const std::map<std::string, Netlist>& netlists,
                        const std::string& in, const std::string& out, const std::string& supply) {
    return instance_line(name, kDriver, netlist_of(netlists, kDriver),
                         {{"A", in}, {"Y", out}, {"VDD", supply}, {"VSS", "0"}});
}

// ramp source of one driver input, the inverse of its row input
std::string pwl(const std::string& pin, double vdd) {
    double now = 1 - level(pin, kFirstA, kFirstC);
    std::ostringstream out;
    out << "pwl(0 " << number(now * vdd);
    for (std::size_t k = 0; k < events().size(); ++k) {
        const Event& event = events()[k];
        const double next = 1 - level(pin, event.a, event.c);
        if (moves(pin, event)) {
            out << " " << nanoseconds(event_ns(k)) << " " << number(now * vdd) << " " << nanoseconds(event_ns(k) + ramp_ns()) << " "
                << number(next * vdd);
        }
        now = next;
    }
    out << ")";
    return out.str();
}

// ---- figure names -------------------------------------------------------------------
std::string crossing_key(const std::string& output, std::size_t k) { return "cross_" + output + "_" + std::to_string(k); }
std::string level_key(const std::string& output, std::size_t k) { return "level_" + output + "_" + std::to_string(k); }
std::string charge_key(const std::string& supply, std::size_t k) { return "charge_" + supply + "_" + std::to_string(k); }
std::string pin_key(const std::string& pin, std::size_t k) { return "pin_" + pin + "_" + std::to_string(k); }
std::string leak_key(const std::string& supply, int state) { return "leak_" + supply + "_" + std::to_string(state); }

bool outputs_switch(std::size_t k) {
    const Event& event = events()[k];
    const int before_a = k == 0 ? kFirstA : events()[k - 1].a;
    const int before_c = k == 0 ? kFirstC : events()[k - 1].c;
    return (before_a & before_c) != (event.a & event.c);
}

double figure(const Row& row, const spice::Corner& corner, const spice::Result& result, const std::string& name) {
    const auto found = result.figures.find(name);
    const std::string where = row.title + " at " + corner.name + ": ";
    if (found == result.figures.end()) throw std::runtime_error(where + "figure " + name + " is missing (" + result.name + ")");
    if (!std::isfinite(found->second)) throw std::runtime_error(where + "figure " + name + " is not finite (" + result.name + ")");
    return found->second;
}

// The greatest value, which a row must give above zero: every row charges its
// loads and input gates, so anything else is a broken run.
double greatest(const std::map<std::string, double>& values, const std::string& what) {
    if (values.empty()) throw std::runtime_error(what + ": no value");
    auto most = values.begin();
    for (auto entry = values.begin(); entry != values.end(); ++entry) {
        if (entry->second > most->second) most = entry;
    }
    if (!(most->second > 0)) throw std::runtime_error(what + " is not above zero (" + most->first + ")");
    return most->second;
}

std::string cells_text(const std::vector<std::string>& cells) {
    std::vector<std::pair<std::string, int>> counted;
    for (const auto& cell : cells) {
        auto found = std::find_if(counted.begin(), counted.end(), [&](const auto& entry) { return entry.first == cell; });
        if (found == counted.end()) {
            counted.emplace_back(cell, 1);
        } else {
            ++found->second;
        }
    }
    std::string text;
    for (const auto& [cell, count] : counted) {
        if (!text.empty()) text += " + ";
        text += count > 1 ? std::to_string(count) + " x " + cell : cell;
    }
    return text;
}

// ---- columns of the table -----------------------------------------------------------
struct Column {
    std::string key;    // csv
    std::string title;  // text and rst
    int digits;
    double (*value)(const RowResult&);
};

const std::vector<Column>& columns() {
    static const std::vector<Column> list = {
        {"area_um2", "area (um2)", 2, [](const RowResult& r) { return r.area_um2; }},
        {"devices", "devices", 0, [](const RowResult& r) { return static_cast<double>(r.devices); }},
        {"area_per_device_um2", "um2/device", 3,
         [](const RowResult& r) { return r.area_um2 / static_cast<double>(r.devices); }},
        {"input_cap_ff", "input cap (fF)", 2, [](const RowResult& r) { return r.figures.capacitance_ff_largest; }},
        {"delay_ps", "delay (ps)", 1, [](const RowResult& r) { return r.figures.delay_ps; }},
        {"energy_fj", "energy (fJ)", 2, [](const RowResult& r) { return r.figures.energy_fj_worst; }},
        {"leakage_pw", "leakage (pW)", 0, [](const RowResult& r) { return r.figures.leakage_pw; }},
    };
    return list;
}

double ratio(const CornerTable& table, const RowResult& row, const Column& column) {
    const double base = column.value(table.rows.front());
    if (!(base > 0)) {
        throw std::runtime_error("the kit row's " + column.key + " at " + table.corner.name + " is not above zero");
    }
    return column.value(row) / base;
}

void require_kit_first(const CornerTable& table) {
    if (table.rows.empty() || table.rows.front().row->id != "kit") {
        throw std::invalid_argument("the table at " + table.corner.name + " does not start with the kit row");
    }
}

constexpr const char* kNotRun = "not run";

Strike strike_of(const CornerTable& table, const RowResult& row) {
    const auto found = table.strike.find(row.row->id);
    if (found == table.strike.end()) return {kNotRun, kNotRun, kNotRun};
    return found->second;
}

std::string strike_settings() {
    return "strike current tau1 " + number(kTau1Ps) + " ps, tau2 " + number(kTau2Ps) + " ps, one node struck a case";
}

std::vector<std::vector<std::string>> table_cells(const CornerTable& table) {
    std::vector<std::vector<std::string>> cells;
    std::vector<std::string> head{"row"};
    for (const auto& column : columns()) head.push_back(column.title);
    for (const auto* title : {"worst critical (fC)", "least undetected (fC)", "undetected"}) head.push_back(title);
    cells.push_back(head);
    for (const auto& row : table.rows) {
        std::vector<std::string> line{row.row->title};
        for (const auto& column : columns()) {
            std::string text = fixed(column.value(row), column.digits);
            if (row.row->id != "kit") text += " (" + fixed(ratio(table, row, column), 2) + ")";
            line.push_back(text);
        }
        const Strike strike = strike_of(table, row);
        for (const auto& text : {strike.worst_critical, strike.least_undetected, strike.undetected}) line.push_back(text);
        cells.push_back(line);
    }
    return cells;
}

}  // namespace

// ---- tables ---------------------------------------------------------------------------
std::string fixed(double value, int digits) {
    std::ostringstream out;
    out << std::fixed << std::setprecision(digits) << value;
    return out.str();
}

std::string simple_table(const std::vector<std::vector<std::string>>& cells) {
    std::vector<std::size_t> widths(cells.front().size(), 0);
    for (const auto& line : cells) {
        for (std::size_t i = 0; i < line.size(); ++i) widths[i] = std::max(widths[i], line[i].size());
    }
    std::ostringstream rule;
    for (std::size_t i = 0; i < widths.size(); ++i) rule << (i ? "  " : "") << std::string(widths[i], '=');
    std::ostringstream out;
    out << rule.str() << "\n";
    for (std::size_t n = 0; n < cells.size(); ++n) {
        for (std::size_t i = 0; i < cells[n].size(); ++i) {
            out << (i ? "  " : "") << std::left << std::setw(static_cast<int>(widths[i])) << cells[n][i];
        }
        out << "\n";
        if (n == 0) out << rule.str() << "\n";
    }
    out << rule.str() << "\n";
    std::string text = out.str();
    text = std::regex_replace(text, std::regex(" +\n"), "\n");
    return text;
}

std::string text_table(const std::vector<std::vector<std::string>>& cells) {
    std::vector<std::size_t> widths(cells.front().size(), 0);
    for (const auto& line : cells) {
        for (std::size_t i = 0; i < line.size(); ++i) widths[i] = std::max(widths[i], line[i].size());
    }
    std::ostringstream out;
    for (const auto& line : cells) {
        for (std::size_t i = 0; i < line.size(); ++i) {
            out << (i ? "  " : "") << (i ? std::right : std::left) << std::setw(static_cast<int>(widths[i])) << line[i];
        }
        out << "\n";
    }
    return out.str();
}

// ---- rows ---------------------------------------------------------------------------
const std::vector<Row>& rows() {
    static const std::vector<Row> list = {
        {"kit", "kit", false,
         {{"nand", "sg13g2_nand2_1", {{"A", "a"}, {"B", "c"}, {"Y", "y"}}},
          {"and", "sg13g2_and2_1", {{"A", "a"}, {"B", "c"}, {"X", "z"}}}},
         {}},
        {"d2ra", "D2RA", true,
         {{"gate", "zr_d2ra_andnand2_1", {{"A", "a"}, {"B", "b"}, {"C", "c"}, {"D", "d"}, {"Y", "y"}, {"Z", "z"}}}},
         {}},
        {"tmr", "TMR", false,
         {nand("nand0", "n0"), nand("nand1", "n1"), nand("nand2", "n2"),
          {"voter", "zr_maj3_1", {{"A", "n0"}, {"B", "n1"}, {"C", "n2"}, {"X", "y"}}}, inverter()},
         {}},
        filter_row("filter_short", "filter short", "zr_filter_short_1"),
        filter_row("filter_long", "filter long", "zr_filter_long_1"),
    };
    return list;
}

const Row& find_row(const std::string& id) {
    for (const auto& row : rows()) {
        if (row.id == id) return row;
    }
    throw std::invalid_argument("no study row named '" + id + "'");
}

std::vector<std::string> cells_of(const std::vector<const Row*>& selected) {
    std::vector<std::string> cells{kDriver};
    for (const Row* row : selected) {
        for (const auto& instance : row->instances) {
            if (std::find(cells.begin(), cells.end(), instance.cell) == cells.end()) cells.push_back(instance.cell);
        }
    }
    return cells;
}

// ---- stimulus -----------------------------------------------------------------------
// The outputs switch on events 0, 1, 4 and 5, once each way for a and for c,
// and the four input states are all visited.
const std::vector<Event>& events() {
    static const std::vector<Event> list = {
        {"a", true, 1, 1},  {"a", false, 0, 1}, {"c", false, 0, 0},
        {"a", true, 1, 0},  {"c", true, 1, 1},  {"c", false, 1, 0},
    };
    return list;
}

double event_ns(std::size_t index) { return kStartNs + kWindowNs * static_cast<double>(index); }
double ramp_ns() { return kSlewNs / 0.6; }
double stop_ns() { return event_ns(events().size()); }

// ---- netlists -----------------------------------------------------------------------
Netlist read_netlist(const fs::path& path, const std::string& cell) {
    if (!fs::exists(path)) throw std::runtime_error("no extracted netlist " + path.string() + " (signoff extract)");
    Netlist netlist;
    netlist.path = fs::absolute(path).string();
    netlist.ports = spice::subcircuit_ports(path, cell);

    static const std::regex device(R"(^[XxMm]\S*\s.*\ssg13_(lv|hv)_(nmos|pmos)\s)");
    std::istringstream lines(read_text(path));
    bool inside = false;
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        keyword = lower(keyword);
        if (keyword == ".subckt") inside = name == cell;
        if (keyword == ".ends") inside = false;
        if (inside && std::regex_search(line, device)) ++netlist.devices;
    }
    if (netlist.devices == 0) throw std::invalid_argument(path.string() + ": .subckt " + cell + " holds no MOS device");
    return netlist;
}

// ---- deck ---------------------------------------------------------------------------
std::string instance_line(const std::string& name, const std::string& cell, const Netlist& netlist,
                          const std::map<std::string, std::string>& nodes) {
    std::ostringstream out;
    out << "x" << name;
    for (const auto& port : netlist.ports) {
        const auto found = nodes.find(port);
        if (found == nodes.end()) throw std::invalid_argument(cell + ": port " + port + " has no net");
        out << " " << found->second;
    }
    out << " " << cell << "\n";
    return out.str();
}

spice::Job row_job(const Row& row, const spice::Corner& corner, const std::map<std::string, Netlist>& netlists) {
    const double vdd = corner.vdd;
    const double steps = stop_ns() / kStepNs;
    spice::Job job;
    job.name = "study_" + row.id + "_" + corner.name;

    std::ostringstream deck;
    deck << "* zurad study: " << row.title << " at " << corner.name << "\n" << spice::model_header(corner);
    for (const auto& cell : cells_of({&row})) deck << ".include " << netlist_of(netlists, cell).path << "\n";

    // transient copy, drivers on their own supply
    deck << "\n* ---- transient\n";
    deck << "vcell_t cell_t 0 " << number(vdd) << "\n";
    deck << "vdriver_t driver_t 0 " << number(vdd) << "\n";
    for (const auto& pin : inputs_of(row)) {
        deck << "vramp_" << pin << " ramp_" << pin << " 0 " << pwl(pin, vdd) << "\n";
        deck << driver_line("driver_t_" + pin, netlists, "ramp_" + pin, "drive_" + pin, "driver_t");
        deck << "vsense_" << pin << " drive_" << pin << " " << prefixed("t", pin) << " 0\n";
    }
    deck << row_copy(row, netlists, "t", "cell_t");

    // one static copy a state, for leakage
    deck << "\n* ---- leakage\n";
    deck << "vhigh high 0 " << number(vdd) << "\n";
    for (int a = 0; a < 2; ++a) {
        for (int c = 0; c < 2; ++c) {
            const std::string prefix = "l" + std::to_string(state_index(a, c));
            deck << "vcell_" << prefix << " cell_" << prefix << " 0 " << number(vdd) << "\n";
            deck << "vdriver_" << prefix << " driver_" << prefix << " 0 " << number(vdd) << "\n";
            // a high input's gate current comes from its driver, so it is sensed
            for (const auto& pin : inputs_of(row)) {
                const std::string in = level(pin, a, c) ? "0" : "high";
                const std::string out = "drive_" + prefix + "_" + pin;
                deck << driver_line("driver_" + prefix + "_" + pin, netlists, in, out, "driver_" + prefix);
                deck << "vsense_" << prefix << "_" << pin << " " << out << " " << prefixed(prefix, pin) << " 0\n";
            }
            deck << row_copy(row, netlists, prefix, "cell_" + prefix);
        }
    }

    deck << "\n.tran " << nanoseconds(kStepNs) << " " << nanoseconds(stop_ns()) << " 0 " << nanoseconds(kStepNs) << "\n";
    if (steps > 40000) throw std::invalid_argument("a study deck of " + std::to_string(static_cast<long>(steps)) + " steps");

    auto want = [&](const std::string& name, const std::string& measure) {
        deck << ".meas tran " << name << " " << measure << "\n";
        job.wanted.push_back(name);
    };
    for (const auto& output : {"y", "z"}) {
        want(std::string("level_") + output + "_start", "find v(" + prefixed("t", output) + ") at=" + nanoseconds(event_ns(0) - 0.05));
    }
    for (std::size_t k = 0; k < events().size(); ++k) {
        const std::string from = nanoseconds(event_ns(k));
        const std::string to = nanoseconds(event_ns(k + 1));
        for (const auto& output : {"y", "z"}) {
            want(level_key(output, k), "find v(" + prefixed("t", output) + ") at=" + nanoseconds(event_ns(k + 1) - 0.05));
            if (outputs_switch(k)) {
                want(crossing_key(output, k),
                     "when v(" + prefixed("t", output) + ")=" + number(vdd / 2) + " cross=1 td=" + from);
            }
        }
        for (const auto& supply : {"cell", "driver"}) {
            want(charge_key(supply, k), std::string("integ i(v") + supply + "_t) from=" + from + " to=" + to);
        }
        for (const auto& pin : inputs_of(row)) {
            if (moves(pin, events()[k])) want(pin_key(pin, k), "integ i(vsense_" + pin + ") from=" + from + " to=" + to);
        }
    }
    for (int state = 0; state < 4; ++state) {
        const std::string prefix = "l" + std::to_string(state);
        for (const auto& supply : {"cell", "driver"}) {
            want(leak_key(supply, state), std::string("find i(v") + supply + "_" + prefix + ") at=" + nanoseconds(stop_ns()));
        }
        for (const auto& pin : inputs_of(row)) {
            if (level(pin, state / 2, state % 2)) {
                want(leak_key("pin_" + pin, state), "find i(vsense_" + prefix + "_" + pin + ") at=" + nanoseconds(stop_ns()));
            }
        }
    }
    deck << ".end\n";
    job.deck = deck.str();
    return job;
}

// ---- reading ------------------------------------------------------------------------
const Delay& worst(const std::vector<Delay>& delays) {
    if (delays.empty()) throw std::invalid_argument("no delay to pick the worst of");
    const Delay* slowest = &delays.front();
    for (const auto& delay : delays) {
        if (delay.ps > slowest->ps) slowest = &delay;
    }
    return *slowest;
}

Figures decode(const Row& row, const spice::Corner& corner, const spice::Result& result) {
    const double vdd = corner.vdd;
    const std::string where = row.title + " at " + corner.name + ": ";
    auto get = [&](const std::string& name) { return figure(row, corner, result, name); };
    Figures figures;

    // rails at the end of every window, the first state included
    for (std::size_t k = 0; k <= events().size(); ++k) {
        const bool first = k == events().size();
        const int a = first ? kFirstA : events()[k].a;
        const int c = first ? kFirstC : events()[k].c;
        for (const auto& output : {"y", "z"}) {
            const int expected = std::string(output) == "y" ? 1 - (a & c) : (a & c);
            const double volts = get(first ? std::string("level_") + output + "_start" : level_key(output, k));
            if (std::abs(volts - expected * vdd) > kRailShare * vdd) {
                throw std::runtime_error(where + output + " is " + fixed(volts, 3) + " V at a=" + std::to_string(a) +
                                         " c=" + std::to_string(c) + ", beyond 10% of its rail " + fixed(expected * vdd, 2) + " V");
            }
        }
    }

    // leakage of the four states, W: the row's own, with the gate current of
    // its high inputs, and the whole deck's for the energy
    std::map<int, double> total_power;
    double leakage_sum = 0;
    for (int state = 0; state < 4; ++state) {
        double row_power = -vdd * get(leak_key("cell", state));
        for (const auto& pin : inputs_of(row)) {
            if (level(pin, state / 2, state % 2)) row_power += vdd * get(leak_key("pin_" + pin, state));
        }
        total_power[state] = -vdd * (get(leak_key("cell", state)) + get(leak_key("driver", state)));
        leakage_sum += row_power;
    }
    figures.leakage_pw = leakage_sum / 4 * 1e12;

    // delays and energy of the switching events
    for (std::size_t k = 0; k < events().size(); ++k) {
        const Event& event = events()[k];
        const double start = event_ns(k);
        const double end = event_ns(k + 1);
        if (outputs_switch(k)) {
            for (const auto& output : {"y", "z"}) {
                const double crossing = get(crossing_key(output, k)) * 1e9;
                const double from = start + ramp_ns() / 2;
                if (crossing <= from || crossing >= end) {
                    throw std::runtime_error(where + output + " crosses VDD/2 at " + fixed(crossing, 4) +
                                             " ns, outside the window of the " + event.input + (event.rises ? " rise" : " fall") +
                                             " (" + fixed(from, 4) + " to " + fixed(end, 4) + " ns)");
                }
                const bool output_rises = std::string(output) == "z" ? (event.a & event.c) : !(event.a & event.c);
                figures.delays.push_back({event.input, event.rises, output, output_rises, (crossing - from) * 1e3});
            }
            const double drawn = -vdd * (get(charge_key("cell", k)) + get(charge_key("driver", k)));
            const double leaked = total_power[state_index(event.a, event.c)] * kWindowNs * 1e-9;
            figures.energy_fj[event.input] += (drawn - leaked) * 1e15;
        }
    }
    figures.delay_ps = worst(figures.delays).ps;
    figures.energy_fj_worst = greatest(figures.energy_fj, where + "energy");

    // pin charge through the driver's sense source, mean of rise and fall
    for (const auto& pin : inputs_of(row)) {
        double rise = 0, fall = 0;
        int rises = 0, falls = 0;
        int before_a = kFirstA, before_c = kFirstC;
        for (std::size_t k = 0; k < events().size(); ++k) {
            const Event& event = events()[k];
            if (moves(pin, event)) {
                const double charge = std::abs(get(pin_key(pin, k)));
                if (level(pin, event.a, event.c) > level(pin, before_a, before_c)) {
                    rise += charge;
                    ++rises;
                } else {
                    fall += charge;
                    ++falls;
                }
            }
            before_a = event.a;
            before_c = event.c;
        }
        figures.capacitance_ff[pin] = (rise / rises + fall / falls) / 2 / vdd * 1e15;
    }
    figures.capacitance_ff_largest = greatest(figures.capacitance_ff, where + "input capacitance");
    return figures;
}

// ---- table --------------------------------------------------------------------------
std::string table_csv(const std::vector<CornerTable>& tables) {
    std::ostringstream out;
    out << "corner,row,cells";
    for (const auto& column : columns()) out << "," << column.key << "," << column.key << "_ratio";
    out << ",worst_critical_fc,least_undetected_fc,undetected\n";
    for (const auto& table : tables) {
        require_kit_first(table);
        for (const auto& row : table.rows) {
            out << table.corner.name << "," << row.row->id << "," << cells_text(row.cells);
            for (const auto& column : columns()) {
                out << "," << std::setprecision(10) << column.value(row) << "," << std::setprecision(6) << ratio(table, row, column);
            }
            const Strike strike = strike_of(table, row);
            out << "," << strike.worst_critical << "," << strike.least_undetected << "," << strike.undetected << "\n";
        }
    }
    return out.str();
}

std::string delays_csv(const std::vector<CornerTable>& tables) {
    std::ostringstream out;
    out << "corner,row,input,input_edge,output,output_edge,delay_ps\n";
    for (const auto& table : tables) {
        for (const auto& row : table.rows) {
            for (const auto& delay : row.figures.delays) {
                out << table.corner.name << "," << row.row->id << "," << delay.input << ","
                    << (delay.input_rises ? "rise" : "fall") << "," << delay.output << ","
                    << (delay.output_rises ? "rise" : "fall") << "," << std::setprecision(8) << delay.ps << "\n";
            }
        }
    }
    return out.str();
}

std::string table_text(const CornerTable& table) {
    require_kit_first(table);
    std::ostringstream out;
    out << "study at " << table.corner.name << " (" << number(table.corner.vdd) << " V, " << number(table.corner.temp)
        << " C), ratio to the kit row in parentheses, " << strike_settings() << "\n"
        << text_table(table_cells(table));
    return out.str();
}

std::string table_rst(const std::vector<CornerTable>& tables, const Run& run, const std::vector<Tree>& trees) {
    std::ostringstream out;
    out << ".. Generated by `" << run.command << "` at commit " << run.commit << ".\n"
        << ".. Do not edit: `make update-study` copies it from build/study/study.rst.\n\n"
        << "==================================\n"
        << "ZURAD AND-NAND study: cost tables\n"
        << "==================================\n\n"
        << "Each row below delivers NAND (Y) and AND (Z) of two inputs. Every input is driven by a kit "
        << "``sg13g2_inv_1`` from a ramp of " << number(kSlewNs) << " ns (20% to 80%), and each output drives "
        << number(kLoadPf) << " pF. Every figure comes from the netlists that ``signoff extract`` writes. "
        << "The figure in parentheses is the ratio to the kit row. The strike figures come from the strike "
        << "sweep, whose current has a collection constant (tau1) of " << number(kTau1Ps) << " ps and a track "
        << "constant (tau2) of " << number(kTau2Ps) << " ps.\n\n";

    out << "1. Rows\n=======\n\nThe following table gives the cells of each row.\n\n";
    std::vector<std::vector<std::string>> row_cells{{"row", "cells"}};
    for (const auto& row : tables.front().rows) row_cells.push_back({row.row->title, cells_text(row.cells)});
    out << simple_table(row_cells) << "\n";

    out << "2. Columns\n==========\n\nThe following table defines each column.\n\n"
        << simple_table({{"column", "definition"},
                         {"area", "sum of the LEF areas of the row's cells"},
                         {"devices", "MOS devices in the extracted netlists of the row's cells"},
                         {"um2/device", "area over devices"},
                         {"input cap", "largest charge into one row input over VDD, mean of its rise and fall"},
                         {"delay", "worst 50% to 50% delay from a driver's ramp to Y or Z"},
                         {"energy", "drawn from VDD over one rise and one fall of both outputs, drivers included, less leakage, for the input that draws most"},
                         {"leakage", "row cells at VDD with the gate current of their high inputs, mean of the four input states"},
                         {"worst critical", "least charge that is not masked, over every struck node, state and sense"},
                         {"least undetected", "least charge that gives an undetected outcome, one node struck at a time"},
                         {"undetected", "count of struck cases that are undetected at some charge up to 1000 fC"}})
        << "\n";

    int section = 3;
    for (const auto& table : tables) {
        require_kit_first(table);
        const std::string title = std::to_string(section++) + ". " + table.corner.name + " corner (" + table.corner.process +
                                  ", " + number(table.corner.vdd) + " V, " + number(table.corner.temp) + " °C)";
        out << title << "\n" << std::string(title.size(), '=') << "\n\n"
            << "The following table gives the figures at the " << table.corner.name << " corner.\n\n"
            << simple_table(table_cells(table)) << "\n";
    }

    const std::string routed = std::to_string(section++) + ". Routed trees";
    out << routed << "\n" << std::string(routed.size(), '=') << "\n\n"
        << "Each row is also built as the eight-input AND-NAND tree of seven gates (flow/trees), with every input "
        << "driven by a kit ``sg13g2_inv_1``. Each tree is placed and routed alone by ``flow/zr_tree.tcl`` at "
        << trees.front().utilisation << "% utilisation, its pins placed again after global placement, and extracted "
        << "with the platform's RCX rules. OpenSTA (``flow/zr_tree_sta.tcl``) gives the worst delay from a driver "
        << "input at " << number(kSlewNs) << " ns to either root output loaded with " << number(kLoadPf)
        << " pF, on Liberty from ``zurad char`` for every cell, the kit's included. Cell area leaves the drivers out, "
        << "and wire is the routed length of the nets between the tree's own cells. The figure in parentheses is "
        << "the ratio to the kit tree.\n\n";
    for (const auto& table : tables) {
        out << "The following table gives the routed trees at the " << table.corner.name << " corner.\n\n"
            << simple_table(tree_cells(trees, table.corner.name)) << "\n";
    }

    const std::string title = std::to_string(section) + ". Run";
    out << title << "\n" << std::string(title.size(), '=') << "\n\n"
        << "The tables were made by ``" << run.command << "`` at commit " << run.commit << ", in " << run.ngspice_runs
        << " ngspice runs that took " << fixed(run.minutes, 1) << " min on " << run.workers << " workers (" << run.cores
        << " cores). ";
    if (run.strike_commit.empty()) {
        out << "The strike columns read \"not run\" because the full strike sweep runs in ``make`` alone, and CI "
            << "runs only its smoke set.\n";
    } else {
        out << "The strike columns come from the full strike sweep (``zurad strike``) at commit " << run.strike_commit
            << ", whose report is doc/strike.rst.\n";
    }
    out << "The routed trees were made by ``make trees`` at commit " << trees.front().commit << ".\n";
    return out.str();
}

// ---- whole study --------------------------------------------------------------------
std::vector<CornerTable> run(const Plan& plan, int* ngspice_runs, std::string* strike_commit, std::vector<Tree>* trees) {
    if (plan.rows.empty() || plan.rows.front()->id != "kit") throw std::invalid_argument("the study needs the kit row first");

    std::map<std::string, std::map<std::string, strike::Figures>> strikes;
    if (!plan.strike.empty() && fs::exists(plan.strike)) {
        strikes = strike::read_summary(plan.strike);
        for (const auto& corner : plan.corners) {
            for (const Row* row : plan.rows) {
                if (!strikes.count(corner.name) || !strikes.at(corner.name).count(row->id)) {
                    throw std::runtime_error(plan.strike.string() + " holds no strike figures of the " + row->title +
                                             " row at " + corner.name);
                }
                if (strike_commit != nullptr) *strike_commit = strikes.at(corner.name).at(row->id).commit;
            }
        }
    }

    std::map<std::string, Netlist> netlists;
    std::map<std::string, double> areas;
    for (const auto& cell : cells_of(plan.rows)) {
        netlists[cell] = read_netlist(plan.extracted / (cell + ".spice"), cell);
        const bool kit = cell.rfind("sg13g2_", 0) == 0;
        areas[cell] = lef::macro_area(kit ? plan.kit_lef : plan.lef, cell);
    }
    std::vector<Tree> routed = read_trees(plan.trees, plan.rows, plan.corners);
    if (trees != nullptr) *trees = routed;

    std::vector<spice::Job> jobs;
    for (const auto& corner : plan.corners) {
        for (const Row* row : plan.rows) jobs.push_back(row_job(*row, corner, netlists));
    }
    const auto results = spice::run_jobs(jobs, plan.runs, plan.workers);
    if (ngspice_runs != nullptr) *ngspice_runs = static_cast<int>(jobs.size());

    std::vector<CornerTable> tables;
    std::size_t index = 0;
    for (const auto& corner : plan.corners) {
        CornerTable table{corner, {}, {}};
        for (const Row* row : plan.rows) {
            RowResult result;
            result.row = row;
            for (const auto& instance : row->instances) {
                result.cells.push_back(instance.cell);
                result.area_um2 += areas.at(instance.cell);
                result.devices += netlists.at(instance.cell).devices;
            }
            result.figures = decode(*row, corner, results[index++]);
            table.rows.push_back(result);
            if (!strikes.empty()) {
                const auto& figures = strikes.at(corner.name).at(row->id);
                table.strike[row->id] = {figures.worst_critical, figures.least_undetected, std::to_string(figures.undetected)};
            }
        }
        tables.push_back(table);
    }
    return tables;
}

}  // namespace zurad::study
