// =============================================================================
// d2ra_andnand2.cpp : D2RA AND-NAND2, double height, drive 1
// =============================================================================
#include "cells/cells.hpp"

namespace zurad::cells {

using layout::Bridge;
using layout::Column;
using layout::Contact;
using layout::DeviceRow;
using layout::Half;
using layout::Pin;
using layout::Plan;
using layout::Polarity;
using layout::Wire;

// Grid indices: slot Xk is 2k, gate column Gk is 2k+1.
//
//   column      G0  G1  G2  G3  G4  G5  G6
//   Y (lower)   A   -   C   C   A   D   B
//   Z (upper)   -   D   C   -   A   D   B
//
// G2, G4, G5 and G6 cross the middle rail. G0 joins G4 by a poly bridge under
// the lower NMOS row, G1 joins G5 under the upper one, and G3 joins G2 in the
// lower row's gap.
//
// Diffusion nets by slot (G1 has no Y gate and G3 no Z gate, so X1 and X2 of
// the Y rows, and X3 and X4 of the Z rows, are one piece of diffusion):
//
//   slot        X0   X1   X2   X3   X4   X5   X6   X7
//   Y NMOS      VSS  x1   x1   VSS  x2   Y    x3   x1
//   Y PMOS      a4   Y    Y    a4   a5   VDD  a4   VDD
//   Z NMOS      -    VSS  b1   VSS  VSS  b2   Z    b1
//   Z PMOS      -    VDD  b3   b4   b4   Z    b4   VDD
Plan d2ra_andnand2_1() {
    constexpr Half Y = Half::lower;
    constexpr Half Z = Half::upper;
    constexpr layout::Coord kPadLow = 1300, kPadHigh = 2000, kPadWidth = 210;
    constexpr layout::Coord kOutLow = 1645, kOutHigh = 1855, kOutWidth = 160;

    Plan plan;
    plan.name = "zr_d2ra_andnand2_1";
    plan.sites = 12;
    plan.columns = {{"A", ""}, {"", "D"}, {"C", "C"}, {"C", ""}, {"A", "A"}, {"D", "D"}, {"B", "B"}};
    plan.rows = {
        DeviceRow{Y, Polarity::n, 0, 14}, DeviceRow{Y, Polarity::p, 0, 14},
        DeviceRow{Z, Polarity::n, 2, 14}, DeviceRow{Z, Polarity::p, 2, 14},
    };

    // Y half
    plan.contacts = {
        {Y, "VSS", 0, "n_low"}, {Y, "VSS", 0, "n_high"}, {Y, "VSS", 6, "n_low"},
        {Y, "x1", 3, "n_high"}, {Y, "x1", 14, "n_low"},
        {Y, "Y", 10, "n_high"}, {Y, "Y", 4, "p_low"},
        {Y, "a4", 0, "p_high"}, {Y, "a4", 6, "p_low"}, {Y, "a4", 6, "p_mid"}, {Y, "a4", 6, "p_high"},
        {Y, "a4", 12, "p_low"},
        {Y, "VDD", 10, "p_mid"}, {Y, "VDD", 10, "p_high"},
        {Y, "VDD", 14, "p_low"}, {Y, "VDD", 14, "p_mid"}, {Y, "VDD", 14, "p_high"},
        {Y, "A", 1, "gap"}, {Y, "D", 11, "gap"}, {Y, "B", 13, "gap"},
    };
    plan.wires = {
        {Y, "VSS", {{0, "rail"}, {0, "n_high"}}},
        {Y, "VSS", {{6, "rail"}, {6, "n_low"}}},
        {Y, "x1", {{3, "n_high"}, {8, "n_high"}, {8, "n_low"}, {14, "n_low"}}},
        {Y, "Y", {{10, "n_high"}, {10, "gap"}, {4, "gap"}, {4, "p_low"}}},
        {Y, "a4", {{0, "p_high"}, {6, "p_high"}, {6, "p_low"}, {12, "p_low"}}},
        {Y, "VDD", {{10, "p_mid"}, {10, "middle"}}},
        {Y, "VDD", {{14, "p_low"}, {14, "middle"}}},
    };

    // Z half
    const std::vector<Contact> upper_contacts = {
        {Z, "VSS", 2, "n_low"}, {Z, "VSS", 2, "n_high"}, {Z, "VSS", 6, "n_low"},
        {Z, "b1", 4, "n_high"}, {Z, "b1", 14, "n_low"},
        {Z, "Z", 12, "n_high"}, {Z, "Z", 10, "p_low"},
        {Z, "b4", 8, "p_low"}, {Z, "b4", 8, "p_mid"}, {Z, "b4", 8, "p_high"},
        {Z, "b4", 12, "p_low"}, {Z, "b4", 12, "p_mid"}, {Z, "b4", 12, "p_high"},
        {Z, "VDD", 2, "p_low"}, {Z, "VDD", 2, "p_mid"}, {Z, "VDD", 2, "p_high"},
        {Z, "VDD", 14, "p_low"}, {Z, "VDD", 14, "p_mid"}, {Z, "VDD", 14, "p_high"},
        {Z, "C", 5, "gap"},
    };
    const std::vector<Wire> upper_wires = {
        {Z, "VSS", {{2, "rail"}, {2, "n_high"}}},
        {Z, "VSS", {{6, "rail"}, {6, "n_low"}}},
        {Z, "b1", {{4, "n_high"}, {8, "n_high"}, {8, "n_low"}, {14, "n_low"}}},
        {Z, "Z", {{12, "n_high"}, {12, "gap"}, {10, "gap"}, {10, "p_low"}}},
        {Z, "b4", {{8, "p_low"}, {8, "p_high"}, {12, "p_high"}, {12, "p_low"}}},
        {Z, "VDD", {{2, "p_low"}, {2, "middle"}}},
        {Z, "VDD", {{14, "p_low"}, {14, "middle"}}},
    };
    plan.contacts.insert(plan.contacts.end(), upper_contacts.begin(), upper_contacts.end());
    plan.wires.insert(plan.wires.end(), upper_wires.begin(), upper_wires.end());

    plan.bridges = {
        Bridge{Y, 1, 9, true},
        Bridge{Y, 5, 7, false},
        Bridge{Z, 3, 11, true},
    };

    plan.pins = {
        Pin{Y, "A", 1, 1, kPadLow, kPadHigh, kPadWidth, false},
        Pin{Y, "D", 11, 11, kPadLow, 1950, kPadWidth, false},
        Pin{Y, "B", 13, 13, kPadLow, kPadHigh, kPadWidth, false},
        Pin{Z, "C", 5, 5, 1550, 2200, kPadWidth, false},
        Pin{Y, "Y", 4, 10, kOutLow, kOutHigh, kOutWidth, true},
        Pin{Z, "Z", 10, 12, kOutLow, kOutHigh, kOutWidth, true},
    };
    return plan;
}

}  // namespace zurad::cells
