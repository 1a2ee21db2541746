// =============================================================================
// report.hpp : layout figures and shapes as JSON
// =============================================================================
#pragma once

#include <ostream>

#include "layout/engine.hpp"

namespace zurad::layout {

void write_report(std::ostream& out, const Layout& layout, bool double_rail);

}  // namespace zurad::layout
