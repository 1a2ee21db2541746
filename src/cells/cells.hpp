// =============================================================================
// cells.hpp : the library's cell plans
// =============================================================================
#pragma once

#include <string>
#include <vector>

#include "layout/engine.hpp"

namespace zurad::cells {

// Output and its function at every input, faulty points included, as
// Liberty writes it
struct Output {
    std::string pin;
    std::string function;
};

struct Entry {
    std::string name;
    layout::Plan (*plan)();
    bool d2ra;  // double-rail: the half spacing is reported
    std::vector<Output> outputs;
    bool dont_use = false;  // placed by name only, never by synthesis or the resizer
    std::string correct;    // D2RA: Z at correct points, over the leading pins
};

const std::vector<Entry>& library();
const Entry& find(const std::string& name);

layout::Plan d2ra_andnand2_1();
layout::Plan filter_long_1();
layout::Plan filter_short_1();
layout::Plan inv3_1();
layout::Plan maj3_1();
layout::Plan nand2_1();

}  // namespace zurad::cells
