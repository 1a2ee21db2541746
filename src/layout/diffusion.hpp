// =============================================================================
// diffusion.hpp : source and drain diffusion area by net
// =============================================================================
#pragma once

#include <map>
#include <string>

#include "layout/engine.hpp"

namespace zurad::layout {

// Activ not under GatPoly, split into islands and named by the contacts on
// them; an island with no contact (a node inside a stack) is left out
std::map<std::string, double> diffusion_area_um2(const Layout& layout);

}  // namespace zurad::layout
