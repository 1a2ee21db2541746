// =============================================================================
// filter.cpp : delay-and-guard-gate filters, single height
// =============================================================================
#include "cells/cells.hpp"

namespace zurad::cells {

using layout::gate;
using layout::Half;
using layout::JoinLevel;
using layout::Plan;
using layout::Polarity;
using layout::slot;

// The delay chain has a diffusion piece of its own, and the guard gate, its
// keeper and the output inverter share the second one. The guard gate's two
// stacks meet on their A columns, so guard lies on both ends of them and is
// joined along n_high and p_low. delay runs on the gap track to both of its
// columns; delay_b and guard reach their gates along n_high, X reaches the
// keeper along p_low. The narrow first stage and keeper leave notches beside
// their gates. Both filters share the plan, and the long one needs a site
// more for the longer gates of its chain.
//
//   column   G0  G1       G2  G3     G4  G5  G6     G7  G8
//   gate     A   delay_b  .   delay  A   A   delay  X   guard
//   slots    delay_b, VSS, delay | guard, stack 1, VSS, stack 2, guard, VSS, X
namespace {

Plan filter_plan(const std::string& name, int sites) {
    constexpr Half row = Half::lower;

    Plan plan;
    plan.name = name;
    plan.frame = layout::TemplateName::single_row;
    plan.sites = sites;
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

}  // namespace

Plan filter_short_1() { return filter_plan("zr_filter_short_1", 13); }

Plan filter_long_1() { return filter_plan("zr_filter_long_1", 14); }

}  // namespace zurad::cells
