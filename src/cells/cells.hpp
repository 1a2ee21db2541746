// =============================================================================
// cells.hpp : the library's cell plans
// =============================================================================
#pragma once

#include <string>
#include <vector>

#include "layout/engine.hpp"

namespace zurad::cells {

// Output and its function at every input, faulty points included, as the
// Verilog model gives it. A D2RA output also names the function over the
// rails that move it in legal operation, which Liberty gives, so that timing
// follows the rail that switches the output when a pair arrives skewed.
struct Output {
    std::string pin;
    std::string function;
    std::string liberty = "";  // empty: function
};

// Another function of a D2RA cell by pin exchange: the ports driven by the
// leading and partner inputs of the new function, in pair order, and its true
// output at correct points over the ports that carry its leading inputs.
struct Reading {
    std::string name;
    std::vector<std::string> inputs;
    std::string correct;
};

struct Entry {
    std::string name;
    layout::Plan (*plan)();
    bool d2ra;  // double-rail: the half spacing is reported
    std::vector<Output> outputs;
    bool dont_use = false;  // placed by name only, never by synthesis or the resizer
    std::string correct;    // D2RA: Z at correct points, over the leading pins
    bool filler = false;    // no devices: Liberty and Verilog as the kit gives its fill cells
    std::vector<Reading> readings = {};
};

const std::vector<Entry>& library();
const Entry& find(const std::string& name);

layout::Plan d2ra_andnand2_1();
layout::Plan d2ra_xorxnor2_1();
layout::Plan fill_dh_1();
layout::Plan filter_long_1();
layout::Plan filter_short_1();
layout::Plan inv3_1();
layout::Plan maj3_1();
layout::Plan maj3_2();
layout::Plan nand2_1();

}  // namespace zurad::cells
