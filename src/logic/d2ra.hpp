// =============================================================================
// d2ra.hpp : D2RA points, cover synthesis, checker, switch-level tables
// =============================================================================
#pragma once

#include <cstddef>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "spice/netlist.hpp"

namespace zurad::logic {

// -----------------------------------------------------------------------------
// Points
// -----------------------------------------------------------------------------
// A point holds one '0' or '1' per input, in the order of the cell's inputs.
// Pairs are adjacent inputs (x1 x2), (x3 x4) and so on.

constexpr std::size_t max_inputs  = 16;   // 65536 points
constexpr int         max_nesting = 32;   // parentheses in one expression

enum class PointClass { correct, gravity_zero, gravity_one, faulty };

// Counting order, first input most significant.
std::vector<std::string> all_points(std::size_t inputs);

// Throws std::invalid_argument on an empty point, an odd length or a
// character other than 0 and 1.
PointClass classify(const std::string& point);

// -----------------------------------------------------------------------------
// Functions and tables
// -----------------------------------------------------------------------------
// Z at correct points, given the true literals x1, x3, x5 ... in that order.
using Function = std::function<bool(const std::vector<bool>&)>;

// Monotone function of a point, such as a pull-down network.
using PointFunction = std::function<bool(const std::string&)>;

enum class Half { y, z };

// '0', '1', or 'x' for a node that is off rail, floating or unknown
struct Outputs {
    char y = 'x';
    char z = 'x';
};

bool operator==(const Outputs& first, const Outputs& second);
bool operator!=(const Outputs& first, const Outputs& second);

struct Table {
    std::vector<std::string> inputs;
    std::map<std::string, Outputs> rows;
};

// Points at which the two tables differ, including points held by one only.
std::vector<std::string> differing_points(const Table& first, const Table& second);

// -----------------------------------------------------------------------------
// Synthesis
// -----------------------------------------------------------------------------
// Correct points follow z. A faulty point with no 00 pair lies above a
// correct point and gives 00, and every other faulty point gives 11.
Table synthesise(const std::vector<std::string>& inputs, const Function& z);

// Table of a cell whose outputs are the complements of two pull-downs.
Table network_table(const std::vector<std::string>& inputs, const PointFunction& y_pull_down,
                    const PointFunction& z_pull_down);

// Minimal true points of one half's pull-down, fewest literals first, then in
// counting order. Throws std::invalid_argument when the table is incomplete,
// holds an 'x' in that half, or its pull-down is not monotone.
std::vector<std::string> minimal_true_points(const Table& table, Half half);

// Products of the literals that are 1 in each point, e.g. "A.C + B.C.D".
// An all-zero point prints as 1 and no points as 0.
std::string sum_of_products(const std::vector<std::string>& inputs, const std::vector<std::string>& points);

// -----------------------------------------------------------------------------
// Checker
// -----------------------------------------------------------------------------
struct Finding {
    std::string point;
    std::string problem;
};

// Every point of the table must be present. Correct points give (!f, f),
// 00..0 gives 11, 11..1 gives 00 and every other faulty point an equal pair.
std::vector<Finding> check(const Table& table, const Function& z);

// -----------------------------------------------------------------------------
// Expressions
// -----------------------------------------------------------------------------
// Reads a monotone expression such as "A.C + B.D.(A + C)" over the named
// inputs, where '.' is AND and '+' is OR. Throws std::invalid_argument on
// garbled text, and the function it returns throws on a point of the wrong
// length or with a character other than 0 and 1.
PointFunction read_expression(const std::string& text, const std::vector<std::string>& inputs);

// -----------------------------------------------------------------------------
// Switch level
// -----------------------------------------------------------------------------
// VDD is 1 and VSS is 0, and driven inputs act as ideal sources that end a
// path rather than carry it on. NMOS conducts on a gate of 1 and PMOS on 0. A
// net joined to ones only is '1', to zeros only is '0', and to both or
// neither is 'x'. The nets are updated until none changes, which resolves
// multi-stage gates, and a cell that has not settled after one pass per
// device plus two throws std::invalid_argument.
//
// A device whose gate is 'x' is taken as off, so an unknown gate can leave a
// node floating but never makes it fight.
std::map<std::string, char> evaluate(const spice::Subcircuit& cell, const std::map<std::string, bool>& inputs);

// (Y, Z) at every point, with the points driving the named ports in order.
// Passing (B, A, D, C) to an AND-NAND cell gives its OR-NOR pin exchange.
Table switch_table(const spice::Subcircuit& cell, const std::vector<std::string>& inputs);

}  // namespace zurad::logic
