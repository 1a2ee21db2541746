// =============================================================================
// fill.cpp : double-height fill, no devices
// =============================================================================
#include "cells/cells.hpp"

namespace zurad::cells {

// The template alone: both VSS rails with their p+ ties, the middle VDD rail
// with its n+ tie, NWell and pSD. One site holds a tie contact on each rail
// and the tie Activ of 0.48 um by 0.30 um meets Act.d.
layout::Plan fill_dh_1() {
    layout::Plan plan;
    plan.name = "zr_fill_dh_1";
    plan.frame = layout::TemplateName::double_row;
    plan.sites = 1;
    return plan;
}

}  // namespace zurad::cells
