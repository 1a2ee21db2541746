// =============================================================================
// filter_long.cpp : delay-and-guard-gate filter, long delay, single height
// =============================================================================
#include "cells/cells.hpp"

namespace zurad::cells {

using layout::gate;
using layout::Half;
using layout::JoinLevel;
using layout::Plan;
using layout::Polarity;
using layout::slot;

// The plan is the short filter's, with the chain columns G0 and G1 drawn at the
// schematic's longer gates. The chain takes the first diffusion piece, and the
// guard gate, keeper and output inverter share the second. Both guard stacks
// end on guard, which is joined along n_high and p_low, and delay runs on the
// gap track to G3 and G6. The narrow first stage and the keeper leave notches
// in the Activ beside their gates. 13 sites do not hold the 1.0 um of gate
// length that the chain needs.
//
//   column   G0  G1       G2  G3     G4  G5  G6     G7  G8
//   gate     A   delay_b  .   delay  A   A   delay  X   guard
//   slots    delay_b, VSS, delay | guard, stack 1, VSS, stack 2, guard, VSS, X
Plan filter_long_1() {
    constexpr Half row = Half::lower;

    Plan plan;
    plan.name = "zr_filter_long_1";
    plan.frame = layout::TemplateName::single_row;
    plan.sites = 14;
    plan.rows = {
        {row, Polarity::n, "XMDN1  ~XMDN2  .  XMGN2  XMGN1  ~XMGN3  ~XMGN4  XMKN  ~XMON"},
        {row, Polarity::p, "XMDP1  ~XMDP2  .  XMGP2  XMGP1  ~XMGP3  ~XMGP4  XMKP  ~XMOP"},
    };
    plan.joins = {
        {row, gate(0), gate(5), JoinLevel::outer},
        {row, gate(4), gate(5), JoinLevel::inner},
    };
    plan.routes = {
        {row, "VSS",     {{slot(1), "vss"}, {slot(1), "n_low"}}},
        {row, "VSS",     {{slot(5), "vss"}, {slot(5), "n_low"}}},
        {row, "VSS",     {{slot(8), "vss"}, {slot(8), "n_low"}}},
        {row, "VDD",     {{slot(1), "p_low"}, {slot(1), "vdd"}}},
        {row, "VDD",     {{slot(5), "p_mid"}, {slot(5), "vdd"}}},
        {row, "VDD",     {{slot(8), "p_mid"}, {slot(8), "vdd"}}},
        {row, "delay_b", {{slot(0), "n_low"}, {slot(0), "p_high"}}},
        {row, "delay_b", {{slot(0), "n_high"}, {gate(1), "n_high"}, {gate(1), "gap"}}},
        {row, "delay",   {{slot(2), "n_high"}, {slot(2), "p_low"}}},
        {row, "delay",   {{slot(2), "gap"}, {gate(3), "gap"}, {gate(6), "gap"}}},
        {row, "guard",   {{slot(3), "n_high"}, {gate(8), "n_high"}, {gate(8), "gap"}}},
        {row, "guard",   {{slot(3), "p_low"}, {slot(7), "p_low"}}},
        {row, "guard",   {{slot(7), "n_high"}, {slot(7), "p_low"}}},
        {row, "X",       {{slot(9), "p_low"}, {gate(7), "p_low"}, {gate(7), "gap"}}},
    };
    plan.pins = {
        {row, "A", {{gate(0), "gap"}, {slot(1), "gap"}}},
        {row, "X", {{slot(9), "n_low"}, {slot(9), "p_high"}}},
    };
    return plan;
}

}  // namespace zurad::cells
