// =============================================================================
// views.hpp : Liberty and Verilog writers
// =============================================================================
#pragma once

#include <string>
#include <vector>

#include "char/decks.hpp"
#include "spice/corner.hpp"

namespace zurad::characteriser {

// The shipped library, or the reference library of kit cells. Both are read
// by OpenSTA in one run, so their names differ.
enum class Library { shipped, kit_reference };

// zurad_typ_1p20V_25C or zurad_kitref_typ_1p20V_25C. Throws
// std::invalid_argument when the corner's lib stem does not begin with zurad_.
std::string library_name(Library library, const spice::Corner& corner);

// One library for one corner, cells in the order given
std::string liberty(const std::vector<CellData>& cells, const spice::Corner& corner,
                    Library library = Library::shipped);

// The cell's model: its functions at every input, and specify delays from
// the tables of `data` at the study point (0.0966 ns, 0.0234 pF)
std::string verilog(const CellData& data, const std::string& corner_name);

// Liberty function text in Verilog operators
std::string verilog_expression(const std::string& function);

}  // namespace zurad::characteriser
