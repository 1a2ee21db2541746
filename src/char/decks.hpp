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

// Input edge, settling time and largest step of the deck of one slew
struct Window {
    double start_ns;   // leading pin starts to rise
    double ramp_ns;    // 0% to 100%, the slew over 0.6
    double settle_ns;  // after each ramp
    double step_ns;    // largest time step
    double rise_end_ns() const { return start_ns + ramp_ns + settle_ns; }
    double stop_ns() const { return rise_end_ns() + ramp_ns + settle_ns; }
};

Window window_of(double slew_ns);

// Every deck of one cell at one corner: one per group and slew, holding the
// seven loads and every side state, then one for pin capacitance and one for
// leakage. The netlist is included by its path.
std::vector<spice::Job> jobs(const CellSpec& cell, const spice::Corner& corner, const std::string& netlist);

// Tables from the results of jobs(), in the same order. Throws
// std::runtime_error when an output did not settle within 2% of its rail or
// a figure is missing.
CellData decode(const CellSpec& cell, const spice::Corner& corner, const std::vector<spice::Result>& results);

}  // namespace zurad::characteriser
