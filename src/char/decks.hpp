// =============================================================================
// decks.hpp : characterisation decks and the tables read from them
// =============================================================================
#pragma once

#include <array>
#include <string>
#include <vector>

#include "char/cell.hpp"
#include "spice/corner.hpp"
#include "spice/runner.hpp"

namespace zurad::characteriser {

using Table = std::array<std::array<double, 7>, 7>;  // [slew][load]

struct TimingArc {
    std::string pin;
    std::string output;
    Sense sense = Sense::non_unate;
    bool has_rise = false;  // the output rises in some event of the pin
    bool has_fall = false;
    Table cell_rise{}, rise_transition{}, cell_fall{}, fall_transition{};
};

// Energy of an input event, booked on one arc: rise_power when the output
// of the arc rises in the event, ns * pF * V units (pJ)
struct PowerArc {
    std::string pin;
    std::string output;
    Table rise_power{}, fall_power{};
};

struct PinCapacitance {
    std::string pin;
    double rise_pf = 0;
    double fall_pf = 0;
};

struct Leakage {
    Levels state;
    double power_pw = 0;
};

struct CellData {
    CellSpec cell;
    std::vector<TimingArc> timing;
    std::vector<PowerArc> power;
    std::vector<PinCapacitance> capacitance;
    std::vector<Leakage> leakage;
};

// How a deck steps through time. fixed: every step at most a fifth of the
// ramp, between 2 and 6 ps, as the library was characterised at two corners;
// the benchmark keeps it as its baseline. adaptive: ngspice's own error
// control, tightened, with breakpoints at the ramp corners.
enum class Stepping { fixed, adaptive };

// Input edge, settling time and largest step of the deck of one slew
struct Window {
    double start_ns;   // first edge of the leading pin
    double ramp_ns;    // 0% to 100%, the slew over 0.6
    double settle_ns;  // after each ramp
    double step_ns;    // largest time step
    Stepping stepping;
    double first_end_ns() const { return start_ns + ramp_ns + settle_ns; }
    double stop_ns() const { return first_end_ns() + ramp_ns + settle_ns; }
};

Window window_of(double slew_ns, Stepping stepping = Stepping::adaptive);

// Largest step of an adaptive analysis whose input ramp lasts ramp_ns
double largest_step_ns(double ramp_ns);

// The decks of one cell at one corner. Adaptive: one deck with every group,
// its side states and seven loads, run at the seven slews in turn, each from
// the low and from the high state of the leading pin. Fixed: the layout of
// the two-corner library, a deck a group and slew. Both then read the pin
// capacitance at the slew of 0.0966 ns in a deck of its own, and the
// leakage. The netlist is included by its path.
std::vector<spice::Job> jobs(const CellSpec& cell, const spice::Corner& corner, const std::string& netlist,
                             Stepping stepping = Stepping::adaptive);

// Tables from the results of jobs(), in the same order. Each entry comes from
// the edge that starts at the operating point of its start state, or from the
// edge after the opposite one where that is slower. Throws
// std::runtime_error when an output did not settle within 2% of its rail or
// a figure is missing.
CellData decode(const CellSpec& cell, const spice::Corner& corner, const std::vector<spice::Result>& results,
                Stepping stepping = Stepping::adaptive);

}  // namespace zurad::characteriser
