// =============================================================================
// library.cpp : cell registry
// =============================================================================
#include <stdexcept>

#include "cells/cells.hpp"

namespace zurad::cells {

const std::vector<Entry>& library() {
    static const std::vector<Entry> entries = {
        {"zr_d2ra_andnand2_1", d2ra_andnand2_1, true,
         {{"Y", "!((A&C)|(B&D&(A|C)))", "!(A&C)"}, {"Z", "!((B&(C|D))|(A&D))", "!(B|D)"}},
         true, "A&C", false,
         {{"or_nor", {"B", "A", "D", "C"}, "!(B|D)"}}},
        {"zr_maj3_1", maj3_1, false,
         {{"X", "(A&B)|(A&C)|(B&C)"}},
         true, ""},
        {"zr_maj3_2", maj3_2, false,
         {{"X", "(A&B)|(A&C)|(B&C)"}},
         true, ""},
        {"zr_filter_short_1", filter_short_1, false,
         {{"X", "A"}},
         true, ""},
        {"zr_filter_long_1", filter_long_1, false,
         {{"X", "A"}},
         true, ""},
        {"zr_nand2_1", nand2_1, false,
         {{"Y", "!(A&B)"}},
         true, ""},
        // Every rail moves Y and Z alone at some side state, so Liberty takes
        // the networks as they are.
        {"zr_d2ra_xorxnor2_1", d2ra_xorxnor2_1, true,
         {{"Y", "!((A&D)|(B&C))"}, {"Z", "!((A&C)|(B&D))"}},
         true, "(A&!C)|(!A&C)"},
        {"zr_inv3_1", inv3_1, false,
         {{"Y", "!A"}},
         true, ""},
        {"zr_fill_dh_1", fill_dh_1, false,
         {},
         true, "", true},
    };
    return entries;
}

const Entry& find(const std::string& name) {
    for (const auto& entry : library()) {
        if (entry.name == name) return entry;
    }
    throw std::invalid_argument("no cell named '" + name + "'");
}

}  // namespace zurad::cells
