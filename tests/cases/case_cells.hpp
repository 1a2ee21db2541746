// =============================================================================
// case_cells.hpp : test plans that are not library cells
// =============================================================================
#pragma once

#include <vector>

#include "cells/cells.hpp"

namespace zurad::cases {

layout::Plan inv_1();
layout::Plan cut_poly_1();

// schematics lie beside the plans, in tests/cases
const std::vector<cells::Entry>& library();

}  // namespace zurad::cases
