// =============================================================================
// lef_reader.hpp : MACRO sizes read back from LEF files
// =============================================================================
#pragma once

#include <filesystem>
#include <string>

namespace zurad::lef {

// SIZE of MACRO `cell` in a LEF file, in um2. Throws std::runtime_error when
// the file is missing and std::invalid_argument when the macro or its SIZE is.
double macro_area(const std::filesystem::path& lef, const std::string& cell);

}  // namespace zurad::lef
