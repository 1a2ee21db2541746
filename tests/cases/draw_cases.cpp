// =============================================================================
// draw_cases.cpp : draws the test plans into a build folder
// =============================================================================
#include <iostream>

#include "case_cells.hpp"
#include "cells/views.hpp"

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: draw_cases SCHEMATIC_DIR OUT_DIR\n";
        return 2;
    }
    try {
        std::vector<const zurad::cells::Entry*> entries;
        for (const auto& entry : zurad::cases::library()) entries.push_back(&entry);
        zurad::cells::write_views(entries, argv[1], argv[2], std::cout);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "draw_cases: " << error.what() << "\n";
        return 1;
    }
}
