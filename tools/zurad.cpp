// =============================================================================
// zurad.cpp : the zurad command
// =============================================================================
#include <filesystem>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "cells/cells.hpp"
#include "gds/gds_writer.hpp"
#include "layout/report.hpp"
#include "lef/lef_writer.hpp"

namespace fs = std::filesystem;

namespace {

const char* const kUsage =
    "usage: zurad cells [--out DIR] [CELL ...]\n"
    "  cells   draw the cells (default: all) into DIR/gds, DIR/lef and DIR/layout (DIR: build)\n";

std::ofstream open_text(const fs::path& path) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path.string());
    return out;
}

int cells_command(const std::vector<std::string>& args) {
    fs::path out_dir = "build";
    std::vector<std::string> names;
    for (std::size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--out") {
            if (i + 1 >= args.size()) throw std::invalid_argument("--out needs a folder");
            out_dir = args[++i];
        } else if (!args[i].empty() && args[i][0] == '-') {
            throw std::invalid_argument("unknown option " + args[i]);
        } else {
            names.push_back(args[i]);
        }
    }
    if (names.empty()) {
        for (const auto& entry : zurad::cells::library()) names.push_back(entry.name);
    }

    for (const char* folder : {"gds", "lef", "layout"}) fs::create_directories(out_dir / folder);
    const auto& site = zurad::lef::double_site();
    {
        auto out = open_text(out_dir / "lef" / (site.name + ".lef"));
        zurad::lef::write_site(out, site);
    }

    const auto frame = zurad::layout::Template::double_row();
    for (const auto& name : names) {
        const auto& entry = zurad::cells::find(name);
        const auto drawn = zurad::layout::build(entry.plan(), frame);
        zurad::gds::write_file((out_dir / "gds" / (name + ".gds")).string(), name, {&drawn.cell});
        auto lef = open_text(out_dir / "lef" / (name + ".lef"));
        zurad::lef::write_macro(lef, drawn, site);
        auto report = open_text(out_dir / "layout" / (name + ".json"));
        zurad::layout::write_report(report, drawn, entry.d2ra);
        std::cout << name << ": " << drawn.width / 1000.0 << " x " << drawn.height / 1000.0 << " um\n";
    }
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
