// =============================================================================
// zurad.cpp : the zurad command
// =============================================================================
#include <filesystem>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "cells/cells.hpp"
#include "cells/views.hpp"

namespace fs = std::filesystem;

namespace {

const char* const kUsage =
    "usage: zurad cells [--out DIR] [--cells DIR] [CELL ...]\n"
    "  cells   draw the cells (default: all) from their plans and the schematics in\n"
    "          --cells DIR (default: cells) into DIR/gds, DIR/lef and DIR/layout\n"
    "          (--out DIR, default: build)\n";

int cells_command(const std::vector<std::string>& args) {
    fs::path out_dir = "build";
    fs::path schematics = "cells";
    std::vector<std::string> names;
    for (std::size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--out" || args[i] == "--cells") {
            if (i + 1 >= args.size()) throw std::invalid_argument(args[i] + " needs a folder");
            (args[i] == "--out" ? out_dir : schematics) = args[i + 1];
            ++i;
        } else if (!args[i].empty() && args[i][0] == '-') {
            throw std::invalid_argument("unknown option " + args[i]);
        } else {
            names.push_back(args[i]);
        }
    }
    if (names.empty()) {
        for (const auto& entry : zurad::cells::library()) names.push_back(entry.name);
    }

    std::vector<const zurad::cells::Entry*> entries;
    for (const auto& name : names) entries.push_back(&zurad::cells::find(name));
    zurad::cells::write_views(entries, schematics, out_dir, std::cout);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    try {
        if (args.empty() || args[0] == "help" || args[0] == "--help") {
            std::cout << kUsage;
            return args.empty() ? 2 : 0;
        }
        const std::string command = args[0];
        args.erase(args.begin());
        if (command == "cells") return cells_command(args);
        std::cerr << "zurad: unknown command '" << command << "'\n" << kUsage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "zurad: " << error.what() << "\n";
        return 1;
    }
}
