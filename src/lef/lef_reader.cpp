// =============================================================================
// lef_reader.cpp : MACRO sizes read back from LEF files
// =============================================================================
#include "lef/lef_reader.hpp"

#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace zurad::lef {

double macro_area(const std::filesystem::path& lef, const std::string& cell) {
    std::ifstream file(lef);
    if (!file) throw std::runtime_error("cannot read " + lef.string());
    std::ostringstream text;
    text << file.rdbuf();
    const std::string all = text.str();

    // the SIZE between this macro's own MACRO and END lines
    const std::regex macro(R"((^|\n)\s*MACRO\s+)" + cell + R"(\s[\s\S]*?\bSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;[\s\S]*?\bEND\s+)" +
                           cell + R"(\b)");
    std::smatch match;
    if (!std::regex_search(all, match, macro)) throw std::invalid_argument(lef.string() + ": no SIZE of MACRO " + cell);
    return std::stod(match[2].str()) * std::stod(match[3].str());
}

}  // namespace zurad::lef
