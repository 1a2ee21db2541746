// =============================================================================
// characterise.cpp : cell specs, the deck pool and its reading
// =============================================================================
#include "char/characterise.hpp"

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <numeric>
#include <stdexcept>

#include "cells/cells.hpp"
#include "cells/views.hpp"
#include "layout/engine.hpp"
#include "lef/lef_reader.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"

namespace zurad::characteriser {

namespace fs = std::filesystem;

namespace {

CellSpec spec_from_ports(const std::string& name, const std::vector<std::string>& ports,
                         const std::vector<cells::Output>& outputs) {
    CellSpec cell;
    cell.name = name;
    cell.ports = ports;
    for (const auto& output : outputs) cell.outputs.push_back({output.pin, Function(output.function), output.liberty});
    for (const auto& port : ports) {
        if (port == "VDD" || port == "VSS") continue;
        bool is_output = false;
        for (const auto& output : outputs) is_output = is_output || output.pin == port;
        if (!is_output) cell.inputs.push_back(port);
    }
    for (const auto& output : cell.outputs) {
        bool found = false;
        for (const auto& port : ports) found = found || port == output.name;
        if (!found) throw std::invalid_argument(name + ": output " + output.name + " is no port");
        for (const auto& pin : output.function.pins()) {
            bool known = false;
            for (const auto& input : cell.inputs) known = known || input == pin;
            if (!known) throw std::invalid_argument(name + ": function of " + output.name + " names " + pin + ", no input");
        }
    }
    return cell;
}

}  // namespace

// ---- library cells --------------------------------------------------------------
CellSpec library_cell(const std::string& name, const fs::path& schematics) {
    const cells::Entry& entry = cells::find(name);
    const spice::Subcircuit schematic = cells::schematic_of(entry, schematics);
    CellSpec cell = spec_from_ports(name, schematic.ports, entry.outputs);
    cell.dont_use = entry.dont_use;
    cell.filler = entry.filler;
    if (cell.filler && (!cell.inputs.empty() || !cell.outputs.empty())) {
        throw std::invalid_argument(name + ": a fill cell has no signal ports");
    }
    if (entry.d2ra) {
        if (cell.inputs.size() % 2 != 0) throw std::invalid_argument(name + ": a D2RA cell takes input pairs");
        for (std::size_t i = 0; i < cell.inputs.size(); i += 2) cell.pairs.emplace_back(cell.inputs[i], cell.inputs[i + 1]);
    }
    check_liberty_functions(cell);
    const layout::Layout drawn = layout::build(entry.plan(), schematic);
    cell.area_um2 = static_cast<double>(drawn.width) * static_cast<double>(drawn.height) * 1e-6;
    return cell;
}

// ---- kit cells ----------------------------------------------------------------
namespace {

struct KitCell {
    std::string name;
    std::string output;
    std::string function;
};

// pins and functions as the kit's Liberty and CDL give them
const std::vector<KitCell>& kit_table() {
    static const std::vector<KitCell> table = {
        {"sg13g2_and2_1",  "X", "A&B"},
        {"sg13g2_nand2_1", "Y", "!(A&B)"},
        {"sg13g2_inv_1",   "Y", "!A"},
    };
    return table;
}

}  // namespace

const std::vector<std::string>& kit_cells() {
    static const std::vector<std::string> names = [] {
        std::vector<std::string> result;
        for (const auto& entry : kit_table()) result.push_back(entry.name);
        return result;
    }();
    return names;
}

CellSpec kit_cell(const std::string& name, const fs::path& netlist) {
    const KitCell* known = nullptr;
    for (const auto& entry : kit_table()) {
        if (entry.name == name) known = &entry;
    }
    if (known == nullptr) throw std::invalid_argument("no function known for kit cell " + name);
    std::vector<cells::Output> outputs;
    outputs.push_back({known->output, known->function});
    CellSpec cell = spec_from_ports(name, spice::subcircuit_ports(netlist, name), outputs);

    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr) throw std::runtime_error("PDK_ROOT is not set");
    cell.area_um2 = lef::macro_area(fs::path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef", name);
    return cell;
}

// ---- deck pool ----------------------------------------------------------------
std::vector<std::vector<CellData>> characterise(const Plan& plan, std::ostream& log) {
    std::vector<spice::Job> all;
    std::vector<std::pair<std::size_t, std::size_t>> spans;  // first job, count, by corner then cell
    for (const auto& corner : plan.corners) {
        for (const auto& cell : plan.cells) {
            if (cell.filler) {
                spans.emplace_back(all.size(), 0);
                continue;
            }
            const fs::path netlist = plan.extracted / (cell.name + ".spice");
            if (!fs::exists(netlist)) throw std::runtime_error("no extracted netlist " + netlist.string() + " (signoff extract)");
            auto decks = jobs(cell, corner, fs::absolute(netlist).string(), plan.stepping);
            spans.emplace_back(all.size(), decks.size());
            all.insert(all.end(), decks.begin(), decks.end());
        }
    }

    // heaviest decks first, counted in figures, so the workers end together
    std::vector<std::size_t> order(all.size());
    std::iota(order.begin(), order.end(), std::size_t{0});
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return all[a].wanted.size() > all[b].wanted.size(); });
    std::vector<spice::Job> heaviest_first;
    for (std::size_t index : order) heaviest_first.push_back(all[index]);

    const auto start = std::chrono::steady_clock::now();
    const auto done = spice::run_jobs(heaviest_first, plan.runs, plan.workers);
    std::vector<spice::Result> results(all.size());
    for (std::size_t k = 0; k < order.size(); ++k) results[order[k]] = done[k];
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    log << "zurad char: " << all.size() << " ngspice runs on " << plan.workers << " workers in " << seconds << " s, "
        << spice::cpu_seconds(results) << " ngspice CPU s, " << (plan.stepping == Stepping::fixed ? "fixed" : "adaptive")
        << " steps, " << spice::available_cores() << " cores\n";

    std::vector<std::vector<CellData>> data(plan.corners.size());
    std::size_t span = 0;
    for (std::size_t corner = 0; corner < plan.corners.size(); ++corner) {
        for (const auto& cell : plan.cells) {
            const auto [first, count] = spans[span++];
            if (cell.filler) {
                data[corner].push_back(CellData{cell, {}, {}, {}, {}});
                continue;
            }
            const std::vector<spice::Result> part(results.begin() + static_cast<std::ptrdiff_t>(first),
                                                  results.begin() + static_cast<std::ptrdiff_t>(first + count));
            data[corner].push_back(decode(cell, plan.corners[corner], part, plan.stepping));
        }
    }
    return data;
}

}  // namespace zurad::characteriser
