// =============================================================================
// corner.hpp : process corners and the model header of a deck
// =============================================================================
#pragma once

#include <string>
#include <vector>

namespace zurad::spice {

struct Corner {
    std::string name;     // typ
    std::string process;  // tt or ss
    double vdd = 0;       // V
    double temp = 0;      // C
    std::string lib;      // lib/zurad_typ_1p20V_25C.lib
};

// The [[corner]] tables of a sign-off limits file. Throws std::runtime_error
// on a missing file and std::invalid_argument on a line it cannot read or a
// corner that lacks a key.
std::vector<Corner> read_corners(const std::string& path);

// Reads the same tables from text; source names it in messages.
std::vector<Corner> parse_corners(const std::string& text, const std::string& source);

// .lib lines of the kit's ngspice models, .temp and the vdd parameter, for
// the corner's process. Throws std::invalid_argument on a process it does not
// know.
std::string model_header(const Corner& corner);

// Numbers as decks write them, nine digits, and times with an n suffix
std::string number(double value);
std::string nanoseconds(double value);

// Library name of a corner, the stem of its lib path (zurad_typ_1p20V_25C)
std::string library_name(const Corner& corner);

}  // namespace zurad::spice
