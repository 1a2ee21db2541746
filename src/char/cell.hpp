// =============================================================================
// cell.hpp : cells as the characteriser sees them, and their arcs
// =============================================================================
#pragma once

#include <array>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "char/function.hpp"

namespace zurad::characteriser {

using Levels = std::map<std::string, bool>;

// kit index grid: input transition (20% to 80%) in ns, load in pF
constexpr std::array<double, 7> kSlews = {0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074};
constexpr std::array<double, 7> kLoads = {0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3};

struct OutputPin {
    std::string name;
    Function function;         // every input, faulty points included
    std::string liberty = "";  // over the rails that move it, where it differs

    const std::string& liberty_text() const { return liberty.empty() ? function.text() : liberty; }
};

struct CellSpec {
    std::string name;
    std::vector<std::string> ports;   // netlist order, supplies included
    std::vector<std::string> inputs;  // in port order
    std::vector<OutputPin> outputs;
    std::vector<std::pair<std::string, std::string>> pairs;  // (leading, partner): legal inputs keep them apart
    double area_um2 = 0;
    bool dont_use = false;
    bool filler = false;  // no devices, so nothing is simulated

    bool d2ra() const { return !pairs.empty(); }
    const std::string& partner_of(const std::string& pin) const;  // "" for none
};

// The pins that move in one input event, and the side states that make at
// least one output follow. A pair's partner moves the other way.
struct Group {
    std::string leading;
    std::string partner;
    std::vector<Levels> sides;
};

enum class Sense { positive_unate, negative_unate, non_unate };

const char* sense_name(Sense sense);

// every input at its level, the group's pins set by the leading pin's level
Levels point(const CellSpec& cell, const Group& group, const Levels& side, bool leading_high);

// One group per input, or per pair of a D2RA cell. Throws
// std::invalid_argument for an input that no output follows.
std::vector<Group> groups(const CellSpec& cell);

// Whether output follows the group's edge in side, and which way when the
// leading pin rises
bool toggles(const CellSpec& cell, const Group& group, const Levels& side, const OutputPin& output, bool* rises_with_leading);

// Whether the output takes its level after one of the group's events when
// the pin alone moves and its partner is held. In a D2RA cell one rail of a
// pair does so, and the output follows that rail when the pair is skewed.
bool moved_alone(const CellSpec& cell, const Group& group, const std::string& pin, const OutputPin& output);

// Whether Liberty keeps the arc pin -> output of the group: the pin moves the
// output alone, or its partner never does
bool keeps_arc(const CellSpec& cell, const Group& group, const std::string& pin, const OutputPin& output);

// Throws std::invalid_argument when an output's Liberty function differs from
// its function at a legal input state, or names other pins than those of the
// arcs that Liberty keeps
void check_liberty_functions(const CellSpec& cell);

// Sense of the arc pin -> output over the group's sides
Sense sense(const CellSpec& cell, const Group& group, const std::string& pin, const OutputPin& output);

// Input states for leakage: every state, or the legal ones of a D2RA cell
std::vector<Levels> steady_states(const CellSpec& cell);

// "A&!B" for a Liberty when
std::string when_of(const CellSpec& cell, const Levels& levels);

}  // namespace zurad::characteriser
