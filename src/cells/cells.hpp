// =============================================================================
// cells.hpp : the library's cell plans
// =============================================================================
#pragma once

#include <string>
#include <vector>

#include "layout/engine.hpp"

namespace zurad::cells {

struct Entry {
    std::string name;
    layout::Plan (*plan)();
    bool d2ra;  // double-rail: the half spacing is reported
};

const std::vector<Entry>& library();
const Entry& find(const std::string& name);

layout::Plan d2ra_andnand2_1();
layout::Plan filter_short_1();
layout::Plan maj3_1();
layout::Plan nand2_1();

}  // namespace zurad::cells
