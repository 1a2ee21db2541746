// =============================================================================
// gds_writer.hpp : GDSII stream writer, 1 nm database unit
// =============================================================================
#pragma once

#include <cstdint>
#include <ostream>
#include <string>
#include <vector>

#include "geom/geom.hpp"

namespace zurad::gds {

// user unit 1 um, database unit 1 nm
constexpr double kUserUnitsPerDbUnit = 1e-3;
constexpr double kMetresPerDbUnit = 1e-9;

// 8-byte GDSII real (excess-64, base-16 mantissa)
std::uint64_t encode_real8(double value);
double decode_real8(std::uint64_t bits);

void write_library(std::ostream& out, const std::string& library_name,
                   const std::vector<const geom::Cell*>& cells);

void write_file(const std::string& path, const std::string& library_name,
                const std::vector<const geom::Cell*>& cells);

}  // namespace zurad::gds
