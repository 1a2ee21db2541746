// =============================================================================
// decks.cpp : NLDM, capacitance and leakage decks, and their reading
// =============================================================================
#include "char/decks.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>

#include "spice/netlist.hpp"

namespace zurad::characteriser {

namespace {

using spice::lower;

constexpr std::size_t kCapacitanceSlewIndex = 1;  // 0.0966 ns, the study's input transition
constexpr double kCapacitanceLoad = 0.0234;       // pF
constexpr double kSettledShare = 0.02;            // of vdd, at the end of a window
constexpr int kMostSteps = 40000;                 // stop / step of one analysis
constexpr double kLeastStepNs = 0.2;              // adaptive analyses
constexpr double kMostStepNs = 0.4;

using spice::nanoseconds;
using spice::number;

std::string job_name(const CellSpec& cell, const spice::Corner& corner, const std::string& what) {
    return cell.name + "_" + corner.name + "_" + what;
}

// time value pairs: the first edge at start, the second at the end of the first window
std::string pwl_points(const Window& window, bool rising_first, double vdd) {
    const double first = rising_first ? 0 : vdd;
    const double second = rising_first ? vdd : 0;
    std::ostringstream out;
    out << "0 " << number(first) << " " << nanoseconds(window.start_ns) << " " << number(first) << " "
        << nanoseconds(window.start_ns + window.ramp_ns) << " " << number(second) << " " << nanoseconds(window.first_end_ns()) << " "
        << number(second) << " " << nanoseconds(window.first_end_ns() + window.ramp_ns) << " " << number(first);
    return out.str();
}

std::string pwl(const Window& window, bool rising_first, double vdd) { return "pwl(" + pwl_points(window, rising_first, vdd) + ")"; }

// One instance, its pins given as nodes; supplies VDD and VSS
std::string instance(const CellSpec& cell, const std::string& name, const std::map<std::string, std::string>& nodes) {
    std::ostringstream out;
    out << "x" << name;
    for (const auto& port : cell.ports) {
        const auto found = nodes.find(port);
        if (found == nodes.end()) throw std::invalid_argument(cell.name + ": port " + port + " has no node in the deck");
        out << " " << found->second;
    }
    out << " " << cell.name << "\n";
    return out.str();
}

std::string deck_head(const CellSpec& cell, const spice::Corner& corner, const std::string& netlist, const std::string& what) {
    std::ostringstream out;
    out << "* zurad char: " << cell.name << " " << what << " at " << corner.name << "\n"
        << spice::model_header(corner) << ".include " << netlist << "\n";
    return out.str();
}

// The default chgtol of 10 fC exceeds the whole charge of a 1 fF load, so
// the error control would not see the smallest load's edge at all; 0.1 fC is
// about a tenth of it. With a trtol of 0.5 every delay, transition and pin
// capacitance at slow stayed within 2% of the fixed-step decks.
std::string options(Stepping stepping) { return stepping == Stepping::adaptive ? ".option trtol=0.5 chgtol=1e-16\n" : ""; }

// the analysis of one window, as a command of the control block
std::string tran(const Window& window) {
    const double steps = window.stop_ns() / window.step_ns;
    if (steps > kMostSteps) throw std::invalid_argument("an analysis of " + std::to_string(static_cast<long>(steps)) + " steps is too long");
    std::ostringstream out;
    out << "tran " << nanoseconds(window.step_ns) << " " << nanoseconds(window.stop_ns()) << " 0 " << nanoseconds(window.step_ns) << "\n";
    return out.str();
}

// figure names of the arc deck: kind, slew, instance, output, edge
std::string key(const std::string& kind, std::size_t slew, std::size_t instance_index, const std::string& output, int edge) {
    std::string name = kind + "_" + std::to_string(slew) + "_" + std::to_string(instance_index);
    if (!output.empty()) name += "_" + lower(output);
    if (edge > 0) name += "_" + std::to_string(edge);
    return name;
}

// Each slew is run twice. The low start ramps the leading pin up from the
// operating point of its low state and down again after settling; the high
// start does the opposite. Every edge of the leading pin is thus seen both
// from a held input state and 10 ns after the opposite edge.
enum class Start { low, high };

constexpr std::array<Start, 2> kStarts = {Start::low, Start::high};

struct Edge {
    int number;            // 1 and 2 in the low start, 3 and 4 in the high start
    bool leading_rises;
    bool held;             // starts at the operating point
    double from_ns;
    double to_ns;
};

std::array<Edge, 2> edges(const Window& window, Start start) {
    const bool low = start == Start::low;
    const int first = low ? 1 : 3;
    return {Edge{first, low, true, window.start_ns, window.first_end_ns()},
            Edge{first + 1, !low, false, window.first_end_ns(), window.stop_ns()}};
}

// the edge of the leading pin in one sense, from the held state or after the opposite edge
Edge edge_of(const Window& window, bool leading_rises, bool held) {
    for (Start start : kStarts) {
        for (const Edge& edge : edges(window, start)) {
            if (edge.leading_rises == leading_rises && edge.held == held) return edge;
        }
    }
    throw std::logic_error("no such edge");
}

double figure(const spice::Result& result, const std::string& name) {
    const auto found = result.figures.find(name);
    if (found == result.figures.end()) throw std::runtime_error(result.name + ": figure " + name + " is missing");
    if (!std::isfinite(found->second)) throw std::runtime_error(result.name + ": figure " + name + " is not finite");
    return found->second;
}

// ---- pin capacitance -------------------------------------------------------------
// One instance a group at the study load, each pin of the group on a source
// of its own, whose charge over each edge gives the pin's capacitance
void pin_capacitance(const CellSpec& cell, const std::vector<Group>& all, const Window& window, double vdd,
                     std::ostringstream& deck, std::ostringstream& measures, spice::Job& job) {
    // every run ramps these pins, and the run of the study slew reads them
    for (std::size_t k = 0; k < all.size(); ++k) {
        const Group& group = all[k];
        std::map<std::string, std::string> nodes{{"VDD", "hi"}, {"VSS", "0"}};
        for (const auto& [pin, level] : group.sides.front()) nodes[pin] = level ? "hi" : "0";
        for (const auto& output : cell.outputs) {
            const std::string node = "pout" + std::to_string(k) + "_" + lower(output.name);
            nodes[output.name] = node;
            deck << "cp" << k << "_" << lower(output.name) << " " << node << " 0 " << number(kCapacitanceLoad) << "p\n";
        }
        for (const std::string& pin : {group.leading, group.partner}) {
            if (pin.empty()) continue;
            const bool leading = pin == group.leading;
            const std::string node = "in_" + lower(pin);
            nodes[pin] = node;
            deck << "vp_" << lower(pin) << " " << node << " 0 " << pwl(window, leading, vdd) << "\n";
            const Edge rise = leading ? edges(window, Start::low)[0] : edges(window, Start::low)[1];
            const Edge fall = leading ? edges(window, Start::low)[1] : edges(window, Start::low)[0];
            const std::string current = "i(vp_" + lower(pin) + ")";
            measures << "meas tran qr_" << lower(pin) << " integ " << current << " from=" << nanoseconds(rise.from_ns) << " to=" << nanoseconds(rise.to_ns) << "\n";
            measures << "meas tran qf_" << lower(pin) << " integ " << current << " from=" << nanoseconds(fall.from_ns) << " to=" << nanoseconds(fall.to_ns) << "\n";
            job.wanted.push_back("qr_" + lower(pin));
            job.wanted.push_back("qf_" + lower(pin));
        }
        deck << instance(cell, "p" + std::to_string(k), nodes);
    }
}

// ---- arc deck --------------------------------------------------------------------
// Instance k: the groups in order, each side state of a group in turn, the
// seven loads of a side state in turn
std::size_t first_instance(const std::vector<Group>& all, std::size_t group_index) {
    std::size_t first = 0;
    for (std::size_t g = 0; g < group_index; ++g) first += all[g].sides.size() * kLoads.size();
    return first;
}

// A deck holds the named groups of the cell, and its control block runs two
// analyses for each named slew, the low and the high start, each from its own
// operating point. With every group and slew, the instances are set up once
// for the fourteen analyses, and the groups' edges come at the same times, so
// one group's time steps serve the others. Instances and figures keep the
// numbers they have in the deck of every group, whatever the deck holds.
spice::Job arc_job(const CellSpec& cell, const spice::Corner& corner, const std::string& netlist, const std::vector<Group>& all,
                   const std::vector<std::size_t>& group_indices, const std::vector<std::size_t>& slew_indices, bool with_pins,
                   Stepping stepping, const std::string& name) {
    const double vdd = corner.vdd;
    std::vector<Window> windows;
    for (double slew : kSlews) windows.push_back(window_of(slew, stepping));
    spice::Job job;
    job.name = job_name(cell, corner, name);

    std::ostringstream deck;
    deck << deck_head(cell, corner, netlist, with_pins ? name + " and pin capacitance" : name);
    deck << "vhi hi 0 " << number(vdd) << "\n";
    std::vector<std::array<std::ostringstream, 2>> measures(windows.size());  // by slew and start
    std::vector<std::string> sources;  // moved by each analysis
    std::set<std::string> saved;       // the vectors that the measures read
    for (std::size_t group_index : group_indices) {
        const Group& group = all[group_index];
        const std::string lead = "lead" + std::to_string(group_index);
        const std::string partner = "partner" + std::to_string(group_index);
        const Window& first = windows[slew_indices.front()];
        deck << "v" << lead << " " << lead << " 0 " << pwl(first, true, vdd) << "\n";
        sources.push_back(lead);
        saved.insert("v(" + lead + ")");
        if (!group.partner.empty()) {
            deck << "v" << partner << " " << partner << " 0 " << pwl(first, false, vdd) << "\n";
            sources.push_back(partner);
        }

        for (std::size_t side_index = 0; side_index < group.sides.size(); ++side_index) {
            const Levels& side = group.sides[side_index];
            for (std::size_t load_index = 0; load_index < kLoads.size(); ++load_index) {
                const std::size_t k = first_instance(all, group_index) + side_index * kLoads.size() + load_index;
                const std::string supply = "sup" + std::to_string(k);
                std::map<std::string, std::string> nodes{{"VDD", supply}, {"VSS", "0"}};
                for (const auto& [pin, level] : side) nodes[pin] = level ? "hi" : "0";
                nodes[group.leading] = lead;
                if (!group.partner.empty()) nodes[group.partner] = partner;
                for (const auto& output : cell.outputs) {
                    const std::string node = "out" + std::to_string(k) + "_" + lower(output.name);
                    nodes[output.name] = node;
                    deck << "c" << k << "_" << lower(output.name) << " " << node << " 0 " << number(kLoads[load_index]) << "p\n";
                }
                deck << "v" << supply << " " << supply << " 0 " << number(vdd) << "\n";
                deck << instance(cell, std::to_string(k), nodes);

                const std::string current = "i(v" + supply + ")";
                saved.insert(current);
                for (std::size_t slew : slew_indices) {
                    for (Start start : kStarts) {
                        std::ostringstream& out = measures[slew][start == Start::low ? 0 : 1];
                        for (const auto& output : cell.outputs) {
                            bool rises_with_leading = false;
                            if (!toggles(cell, group, side, output, &rises_with_leading)) continue;
                            const std::string node = "v(out" + std::to_string(k) + "_" + lower(output.name) + ")";
                            saved.insert(node);
                            for (const Edge& edge : edges(windows[slew], start)) {
                                const bool rises = edge.leading_rises == rises_with_leading;
                                const std::string sense = rises ? "rise=1" : "fall=1";
                                const std::string input_sense = edge.leading_rises ? "rise=1" : "fall=1";
                                const std::string td = " td=" + nanoseconds(edge.from_ns) + " ";
                                const std::string d = key("d", slew, k, output.name, edge.number);
                                const std::string t = key("t", slew, k, output.name, edge.number);
                                const std::string v = key("v", slew, k, output.name, edge.number);
                                out << "meas tran " << d << " trig v(" << lead << ") val=" << number(vdd / 2) << td << input_sense
                                    << " targ " << node << " val=" << number(vdd / 2) << td << sense << "\n";
                                out << "meas tran " << t << " trig " << node << " val=" << number((rises ? 0.2 : 0.8) * vdd) << td
                                    << sense << " targ " << node << " val=" << number((rises ? 0.8 : 0.2) * vdd) << td << sense << "\n";
                                out << "meas tran " << v << " find " << node << " at=" << nanoseconds(edge.to_ns - 0.01) << "\n";
                                job.wanted.insert(job.wanted.end(), {d, t, v});
                            }
                        }
                        for (const Edge& edge : edges(windows[slew], start)) {
                            const std::string q = key("q", slew, k, "", edge.number);
                            out << "meas tran " << q << " integ " << current << " from=" << nanoseconds(edge.from_ns)
                                << " to=" << nanoseconds(edge.to_ns) << "\n";
                            job.wanted.push_back(q);
                        }
                    }
                }
            }
        }
    }
    if (with_pins) {
        pin_capacitance(cell, all, windows[kCapacitanceSlewIndex], vdd, deck, measures[kCapacitanceSlewIndex][0], job);
        for (const auto& input : cell.inputs) saved.insert("i(vp_" + lower(input) + ")");
    }

    // Two analyses a slew, their sources moved to the slew's window and start
    // first; a deck of pins alone needs the low start only. A control block
    // keeps every node of every run unless told otherwise, and the extracted
    // netlists hold many.
    const std::vector<Start> starts = group_indices.empty() ? std::vector<Start>{Start::low}
                                                            : std::vector<Start>(kStarts.begin(), kStarts.end());
    deck << options(stepping) << ".control\nsave";
    for (const auto& vector : saved) deck << " " << vector;
    deck << "\n";
    for (std::size_t slew : slew_indices) {
        for (Start start : starts) {
            if (slew != slew_indices.front() || start != Start::low) {
                for (const auto& source : sources) {
                    const bool rising_first = (source.compare(0, 4, "lead") == 0) == (start == Start::low);
                    deck << "alter @v" << source << "[pwl] = [ " << pwl_points(windows[slew], rising_first, vdd) << " ]\n";
                }
            }
            deck << tran(windows[slew]) << measures[slew][start == Start::low ? 0 : 1].str() << "destroy all\n";
        }
    }
    deck << ".endc\n.end\n";
    job.deck = deck.str();
    return job;
}

// ---- leakage deck ---------------------------------------------------------------------
spice::Job leakage_job(const CellSpec& cell, const spice::Corner& corner, const std::string& netlist, Stepping stepping) {
    spice::Job job;
    job.name = job_name(cell, corner, "leakage");
    std::ostringstream deck;
    deck << deck_head(cell, corner, netlist, "leakage");
    std::ostringstream measures;
    const auto states = steady_states(cell);
    for (std::size_t k = 0; k < states.size(); ++k) {
        // high inputs have their own source, so gate leakage is counted too
        const std::string supply = "sl" + std::to_string(k);
        const std::string high = "hl" + std::to_string(k);
        std::map<std::string, std::string> nodes{{"VDD", supply}, {"VSS", "0"}};
        for (const auto& [pin, level] : states[k]) nodes[pin] = level ? high : "0";
        for (const auto& output : cell.outputs) nodes[output.name] = "o" + std::to_string(k) + "_" + lower(output.name);
        deck << "v" << supply << " " << supply << " 0 " << number(corner.vdd) << "\n";
        deck << "v" << high << " " << high << " 0 " << number(corner.vdd) << "\n";
        deck << instance(cell, "l" + std::to_string(k), nodes);
        measures << ".meas tran l_" << k << " find i(v" << supply << ") at=2n\n";
        measures << ".meas tran g_" << k << " find i(v" << high << ") at=2n\n";
        job.wanted.push_back("l_" + std::to_string(k));
        job.wanted.push_back("g_" + std::to_string(k));
    }
    // every node holds still, so an adaptive deck takes long steps
    deck << (stepping == Stepping::fixed ? ".tran 10p 2n\n" : ".tran 0.1n 2n 0 0.5n\n") << measures.str() << ".end\n";
    job.deck = deck.str();
    return job;
}

void keep_worst(Table& table, std::size_t slew, std::size_t load, double value) {
    table[slew][load] = std::max(table[slew][load], value);
}

constexpr double kUnset = -std::numeric_limits<double>::infinity();

Table unset_table() {
    Table table;
    for (auto& row : table) row.fill(kUnset);
    return table;
}

}  // namespace

// The error control sets the steps on every edge, and the largest step
// bounds them only in the flat windows and the slow tails of the largest
// loads. A tenth of the ramp, within 200 and 400 ps, kept every delay,
// transition and pin capacitance within 2% of the fixed-step decks, while
// 400 ps at every slew read pin capacitance 3% high.
double largest_step_ns(double ramp_ns) { return std::clamp(ramp_ns / 10, kLeastStepNs, kMostStepNs); }

Window window_of(double slew_ns, Stepping stepping) {
    Window window{};
    window.start_ns = 1.0;
    window.ramp_ns = slew_ns / 0.6;
    window.settle_ns = 10.0;
    window.stepping = stepping;
    // Fixed steps: the fastest edge sets the step, the input ramp or an
    // output at the least load, which takes about 20 ps on zr_inv3_1 at 1 fF
    // whatever the input. A 20 ps ceiling read that edge 7 ps slow.
    window.step_ns = stepping == Stepping::fixed ? std::clamp(window.ramp_ns / 5, 0.002, 0.006) : largest_step_ns(window.ramp_ns);
    return window;
}

std::vector<spice::Job> jobs(const CellSpec& cell, const spice::Corner& corner, const std::string& netlist, Stepping stepping) {
    std::vector<spice::Job> result;
    const auto all = groups(cell);
    std::vector<std::size_t> every_group(all.size());
    std::vector<std::size_t> every_slew(kSlews.size());
    for (std::size_t g = 0; g < all.size(); ++g) every_group[g] = g;
    for (std::size_t slew = 0; slew < kSlews.size(); ++slew) every_slew[slew] = slew;

    // The fixed-step baseline keeps the layout of the two-corner library as
    // well: a deck a group and slew. Both then read the pins in a deck of
    // their own, whose instances would otherwise be evaluated through every
    // analysis of the arcs for the one that reads them.
    if (stepping == Stepping::fixed) {
        for (std::size_t g = 0; g < all.size(); ++g) {
            for (std::size_t slew = 0; slew < kSlews.size(); ++slew) {
                result.push_back(arc_job(cell, corner, netlist, all, {g}, {slew}, false, stepping,
                                         all[g].leading + "_" + std::to_string(slew)));
            }
        }
    } else {
        result.push_back(arc_job(cell, corner, netlist, all, every_group, every_slew, false, stepping, "arcs"));
    }
    result.push_back(arc_job(cell, corner, netlist, all, {}, {kCapacitanceSlewIndex}, true, stepping, "pins"));
    result.push_back(leakage_job(cell, corner, netlist, stepping));
    return result;
}

CellData decode(const CellSpec& cell, const spice::Corner& corner, const std::vector<spice::Result>& results, Stepping stepping) {
    const auto all = groups(cell);
    const std::size_t decks = stepping == Stepping::fixed ? all.size() * kSlews.size() + 2 : 3;
    if (results.size() != decks) throw std::runtime_error(cell.name + ": the results do not match the decks");
    const double vdd = corner.vdd;

    CellData data;
    data.cell = cell;

    // timing arcs in pin order, each output in turn
    for (const auto& input : cell.inputs) {
        for (const auto& output : cell.outputs) {
            for (const auto& group : all) {
                if (input != group.leading && input != group.partner) continue;
                bool any = false;
                for (const auto& side : group.sides) any = any || toggles(cell, group, side, output, nullptr);
                if (!any || !keeps_arc(cell, group, input, output)) continue;
                TimingArc arc;
                arc.pin = input;
                arc.output = output.name;
                arc.sense = sense(cell, group, input, output);
                arc.cell_rise = arc.rise_transition = arc.cell_fall = arc.fall_transition = unset_table();
                data.timing.push_back(arc);
            }
        }
    }

    // The VDD current of the steady states before and after an edge stands for
    // its leakage. Currents read at the end of a window still hold the tail of
    // a 0.3 pF load settling, so they are not used.
    const spice::Result& leakage_run = results.back();
    const auto states = steady_states(cell);
    std::map<std::string, double> supply_leakage;
    for (std::size_t k = 0; k < states.size(); ++k) {
        supply_leakage[when_of(cell, states[k])] = figure(leakage_run, "l_" + std::to_string(k));
    }

    std::map<std::pair<std::string, std::string>, std::array<Table, 4>> energy;  // rise sum, rise count, fall sum, fall count
    // every figure of every arc deck, by the names that the decks share
    spice::Result result;
    result.name = job_name(cell, corner, "arcs");
    for (std::size_t at = 0; at + 1 < results.size(); ++at) {
        for (const auto& [name, value] : results[at].figures) {
            if (!result.figures.emplace(name, value).second) throw std::runtime_error(results[at].name + ": figure " + name + " is given twice");
        }
    }
    for (std::size_t group_index = 0; group_index < all.size(); ++group_index) {
        const Group& group = all[group_index];
        for (std::size_t slew = 0; slew < kSlews.size(); ++slew) {
            const Window window = window_of(kSlews[slew]);
            for (std::size_t side_index = 0; side_index < group.sides.size(); ++side_index) {
                const Levels& side = group.sides[side_index];
                for (std::size_t load = 0; load < kLoads.size(); ++load) {
                    const std::size_t k = first_instance(all, group_index) + side_index * kLoads.size() + load;
                    for (bool leading_rises : {true, false}) {
                        const Edge held = edge_of(window, leading_rises, true);
                        const Edge after = edge_of(window, leading_rises, false);
                        int switched = 0;
                        std::string booked;
                        bool booked_rises = false;
                        Edge booked_edge = held;
                        for (const auto& output : cell.outputs) {
                            bool rises_with_leading = false;
                            if (!toggles(cell, group, side, output, &rises_with_leading)) continue;
                            const bool rises = leading_rises == rises_with_leading;
                            for (const Edge& edge : {held, after}) {
                                const double settled = figure(result, key("v", slew, k, output.name, edge.number));
                                if (rises ? settled < (1 - kSettledShare) * vdd : settled > kSettledShare * vdd) {
                                    throw std::runtime_error(result.name + ": " + output.name + " did not settle within 2% of its rail (" +
                                                             number(settled) + " V)");
                                }
                            }

                            // An inner node that floats in the held state can start at
                            // another level than the opposite edge leaves it, so the
                            // slower of the two edges is taken.
                            const double held_delay = figure(result, key("d", slew, k, output.name, held.number));
                            const double after_delay = figure(result, key("d", slew, k, output.name, after.number));
                            const Edge& taken = after_delay > held_delay ? after : held;
                            const double delay = std::max(held_delay, after_delay) * 1e9;
                            const double transition = figure(result, key("t", slew, k, output.name, taken.number)) * 1e9;
                            for (auto& arc : data.timing) {
                                if (arc.output != output.name || (arc.pin != group.leading && arc.pin != group.partner)) continue;
                                if (rises) {
                                    arc.has_rise = true;
                                    keep_worst(arc.cell_rise, slew, load, delay);
                                    keep_worst(arc.rise_transition, slew, load, transition);
                                } else {
                                    arc.has_fall = true;
                                    keep_worst(arc.cell_fall, slew, load, delay);
                                    keep_worst(arc.fall_transition, slew, load, transition);
                                }
                            }
                            ++switched;
                            // a D2RA pair edge is booked on Y, the first output, once
                            if (booked.empty() && (!cell.d2ra() || &output == &cell.outputs.front())) {
                                booked = output.name;
                                booked_rises = rises;
                                booked_edge = taken;
                            }
                        }
                        if (booked.empty()) continue;

                        // energy of the edge taken for the booked output
                        double unsettled = 0;  // charge VDD still owes the rising loads, C
                        for (const auto& output : cell.outputs) {
                            bool rises_with_leading = false;
                            if (!toggles(cell, group, side, output, &rises_with_leading)) continue;
                            if (leading_rises != rises_with_leading) continue;
                            const double settled = figure(result, key("v", slew, k, output.name, booked_edge.number));
                            unsettled += kLoads[load] * 1e-12 * (vdd - settled);
                        }
                        const double charge = figure(result, key("q", slew, k, "", booked_edge.number));
                        const double leakage_before = supply_leakage.at(when_of(cell, point(cell, group, side, !leading_rises)));
                        const double leakage_after = supply_leakage.at(when_of(cell, point(cell, group, side, leading_rises)));
                        const double seconds = (booked_edge.to_ns - booked_edge.from_ns) * 1e-9;
                        // A 0.3 pF load at the slow corner is still 1% short of its
                        // rail at the end of the window, which is several fJ.
                        const double supply = -vdd * charge + vdd * unsettled;
                        const double leakage = -vdd * 0.5 * (leakage_before + leakage_after) * seconds;
                        const double loads = 0.5 * kLoads[load] * 1e-12 * vdd * vdd * switched;
                        auto& sums = energy[{group.leading, booked}];
                        const std::size_t offset = booked_rises ? 0 : 2;
                        sums[offset][slew][load] += (supply - leakage - loads) * 1e12;
                        sums[offset + 1][slew][load] += 1;
                    }
                }
            }
        }
    }

    for (auto& arc : data.timing) {
        for (const Table* table : {&arc.cell_rise, &arc.cell_fall}) {
            const bool wanted = table == &arc.cell_rise ? arc.has_rise : arc.has_fall;
            if (!wanted) continue;
            for (const auto& row : *table) {
                for (double value : row) {
                    if (value == kUnset) throw std::runtime_error(cell.name + ": arc " + arc.pin + " to " + arc.output + " misses a grid point");
                }
            }
        }
    }

    for (const auto& [arc, sums] : energy) {
        PowerArc power{arc.first, arc.second, {}, {}};
        for (std::size_t slew = 0; slew < kSlews.size(); ++slew) {
            for (std::size_t load = 0; load < kLoads.size(); ++load) {
                if (sums[1][slew][load] == 0 || sums[3][slew][load] == 0) {
                    throw std::runtime_error(cell.name + ": the energy of " + arc.first + " misses an edge");
                }
                power.rise_power[slew][load] = sums[0][slew][load] / sums[1][slew][load];
                power.fall_power[slew][load] = sums[2][slew][load] / sums[3][slew][load];
            }
        }
        data.power.push_back(power);
    }

    // pin capacitance
    const spice::Result& pins = result;
    for (const auto& input : cell.inputs) {
        PinCapacitance capacitance{input, 0, 0};
        capacitance.rise_pf = -figure(pins, "qr_" + lower(input)) / vdd * 1e12;
        capacitance.fall_pf = figure(pins, "qf_" + lower(input)) / vdd * 1e12;
        data.capacitance.push_back(capacitance);
    }

    // leakage, high inputs included
    const spice::Result& leakage = results.back();
    for (std::size_t k = 0; k < states.size(); ++k) {
        const double current = figure(leakage, "l_" + std::to_string(k)) + figure(leakage, "g_" + std::to_string(k));
        const double power = -current * vdd * 1e12;
        if (power <= 0) throw std::runtime_error(cell.name + ": no leakage drawn from VDD in state " + when_of(cell, states[k]));
        data.leakage.push_back({states[k], power});
    }
    return data;
}

}  // namespace zurad::characteriser
