// =============================================================================
// test_trees.cpp : routed tree figures, their reading and table
// =============================================================================
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "spice/corner.hpp"
#include "study/study.hpp"
#include "study/trees.hpp"

namespace st = zurad::study;
namespace fs = std::filesystem;

namespace {

const zurad::spice::Corner kTyp{"typ", "tt", 1.2, 25, "lib/zurad_typ_1p20V_25C.lib"};
const zurad::spice::Corner kSlow{"slow", "ss", 1.08, 125, "lib/zurad_slow_1p08V_125C.lib"};

struct Folder {
    fs::path path = fs::temp_directory_path() / ("zurad_trees_" + std::to_string(::getpid()));
    Folder() { fs::create_directories(path); }
    ~Folder() { fs::remove_all(path); }
    fs::path write(const std::string& name, const std::string& text) const {
        const fs::path file = path / name;
        fs::create_directories(file.parent_path());
        std::ofstream(file) << text;
        return file;
    }
};

std::string figures(const std::string& tree, const std::string& utilisation = "40", const std::string& area = "70.7616") {
    return "tree            " + tree + "\n"
           "utilisation     " + utilisation + "\n"
           "cells           8\n"
           "cell_area_um2   " + area + "\n"
           "driver_area_um2 43.5456\n"
           "internal_nets   6\n"
           "internal_wire_um 32.165\n"
           "commit          4b7f96c\n"
           "seconds         2.3\n"
           "die_um          24.59 24.46\n";
}

const std::string kSlowLine = "path  in7    fall z  rise 0.3805\n";
const std::string kFastLine = "path  in7    rise y  rise 0.2980\n";
const std::string kWorstLine = "worst in7    fall z  rise 0.3805\n";

}  // namespace

// ---- tree.txt -----------------------------------------------------------------------
TEST_CASE("tree figures are read from every line of tree.txt") {
    const Folder folder;
    const st::Tree tree = st::read_tree_figures(folder.write("kit.txt", figures("kit")), st::find_row("kit"));
    CHECK(tree.row->id == "kit");
    CHECK(tree.utilisation == 40);
    CHECK(tree.cells == 8);
    CHECK_NEAR(tree.cell_area_um2, 70.7616, 1e-9);
    CHECK(tree.internal_nets == 6);
    CHECK_NEAR(tree.internal_wire_um, 32.165, 1e-9);
    CHECK(tree.commit == "4b7f96c");
}

TEST_CASE("tree figures refuse a missing, garbled or foreign tree.txt") {
    const Folder folder;
    const st::Row& kit = st::find_row("kit");
    std::string no_wire = figures("kit");
    no_wire.erase(no_wire.find("internal_wire_um"), no_wire.find("commit") - no_wire.find("internal_wire_um"));
    CHECK_THROWS_WITH(st::read_tree_figures(folder.path / "none.txt", kit), "none.txt");
    CHECK_THROWS_WITH(st::read_tree_figures(folder.write("other.txt", figures("d2ra")), kit), "holds the d2ra tree, not kit");
    CHECK_THROWS_WITH(st::read_tree_figures(folder.write("short.txt", no_wire), kit), "no internal_wire_um line");
    CHECK_THROWS_WITH(st::read_tree_figures(folder.write("garbled.txt", figures("kit", "40", "70.7x")), kit),
                      "cell_area_um2 is not a number");
    CHECK_THROWS_WITH(st::read_tree_figures(folder.write("unknown.txt", figures("kit") + "slack 0.1\n"), kit),
                      "unknown line 'slack 0.1'");
    CHECK_THROWS_WITH(st::read_tree_figures(folder.write("twice.txt", figures("kit") + "cells 9\n"), kit), "cells is given twice");
    CHECK_THROWS_WITH(st::read_tree_figures(folder.write("empty.txt", figures("kit", "40", "0")), kit), "holds no cell");
}

// ---- sta_CORNER.txt -----------------------------------------------------------------
TEST_CASE("tree timing takes the slowest path in either order") {
    const Folder folder;
    const st::TreePath first = st::read_tree_timing(folder.write("first.txt", kSlowLine + kFastLine + kWorstLine));
    const st::TreePath last = st::read_tree_timing(folder.write("last.txt", kFastLine + kSlowLine + kWorstLine));
    for (const auto& path : {first, last}) {
        CHECK_NEAR(path.ns, 0.3805, 1e-12);
        CHECK(path.input == "in7");
        CHECK(!path.input_rises);
        CHECK(path.output == "z");
        CHECK(path.output_rises);
    }
}

TEST_CASE("tree timing takes the worst line among paths that print alike, in either order") {
    const Folder folder;
    const std::string twin = "path  inb3   rise y  fall 0.3805\n";
    const std::string twin_worst = "worst inb3   rise y  fall 0.3805\n";
    for (const auto& worst : {kWorstLine, twin_worst}) {
        const st::TreePath first = st::read_tree_timing(folder.write("first.txt", kSlowLine + twin + kFastLine + worst));
        const st::TreePath last = st::read_tree_timing(folder.write("last.txt", twin + kFastLine + kSlowLine + worst));
        const std::string input = worst == kWorstLine ? "in7" : "inb3";
        CHECK(first.input == input);
        CHECK(last.input == input);
        CHECK_NEAR(first.ns, 0.3805, 1e-12);
    }
}

TEST_CASE("tree timing refuses a worst line that is not the slowest path") {
    const Folder folder;
    const std::string faster = "worst in7    rise y  rise 0.2980\n";
    const std::string edge = "worst in7    fall z  fall 0.3805\n";
    CHECK_THROWS_WITH(st::read_tree_timing(folder.write("faster.txt", kSlowLine + kFastLine + faster)),
                      "but the slowest path is in7 fall to z rise");
    CHECK_THROWS_WITH(st::read_tree_timing(folder.write("edge.txt", kSlowLine + kFastLine + edge)), "the worst line names");
}

TEST_CASE("tree timing refuses a missing, empty or garbled report") {
    const Folder folder;
    CHECK_THROWS_WITH(st::read_tree_timing(folder.path / "none.txt"), "none.txt");
    CHECK_THROWS_WITH(st::read_tree_timing(folder.write("no_worst.txt", kSlowLine)), "expected one worst line, found 0");
    CHECK_THROWS_WITH(st::read_tree_timing(folder.write("no_path.txt", kWorstLine)), "no path line");
    CHECK_THROWS_WITH(st::read_tree_timing(folder.write("edge.txt", "path in7 up z rise 0.38\n" + kWorstLine)),
                      "'up' is no edge");
    CHECK_THROWS_WITH(st::read_tree_timing(folder.write("output.txt", "path in7 fall a rise 0.38\n" + kWorstLine)),
                      "'a' is no root output");
    CHECK_THROWS_WITH(st::read_tree_timing(folder.write("short.txt", "path in7 fall z rise\n" + kWorstLine)), "unknown line");
    CHECK_THROWS_WITH(st::read_tree_timing(folder.write("long.txt", "path in7 fall z rise 0.38 ns\n" + kWorstLine)),
                      "unknown line");
    CHECK_THROWS_WITH(st::read_tree_timing(folder.write("zero.txt", "path in7 fall z rise 0\nworst in7 fall z rise 0\n")),
                      "is not above zero");
}

// ---- folder of trees ----------------------------------------------------------------
TEST_CASE("routed trees must all be there, at one utilisation") {
    const Folder folder;
    const std::vector<const st::Row*> rows{&st::find_row("kit"), &st::find_row("d2ra")};
    const std::string timing = kSlowLine + kFastLine + kWorstLine;
    folder.write("kit/tree.txt", figures("kit"));
    folder.write("kit/sta_typ.txt", timing);
    CHECK_THROWS_WITH(st::read_trees(folder.path, rows, {kTyp}), "no routed d2ra tree");

    folder.write("d2ra/tree.txt", figures("d2ra", "50"));
    folder.write("d2ra/sta_typ.txt", timing);
    CHECK_THROWS_WITH(st::read_trees(folder.path, rows, {kTyp}), "the d2ra tree was placed at 50% utilisation");
    CHECK_THROWS_WITH(st::read_trees(folder.path, rows, {kTyp, kSlow}), "sta_slow.txt");
    CHECK_THROWS_WITH(st::read_trees(fs::path(), rows, {kTyp}), "no folder of routed trees");
}

// ---- table --------------------------------------------------------------------------
TEST_CASE("tree table gives each figure and its ratio to the kit tree") {
    st::Tree kit;
    kit.row = &st::find_row("kit");
    kit.cells = 8;
    kit.cell_area_um2 = 70.0;
    kit.internal_wire_um = 30.0;
    kit.worst["typ"] = {"in7", false, "z", true, 0.400};
    st::Tree d2ra;
    d2ra.row = &st::find_row("d2ra");
    d2ra.cells = 7;
    d2ra.cell_area_um2 = 245.0;
    d2ra.internal_wire_um = 150.0;
    d2ra.worst["typ"] = {"inb3", true, "y", false, 0.500};

    const auto cells = st::tree_cells({kit, d2ra}, "typ");
    CHECK(cells.size() == 3);
    CHECK(cells[1][2] == "70.00");
    CHECK(cells[2][2] == "245.00 (3.50)");
    CHECK(cells[2][3] == "150.0 (5.00)");
    CHECK(cells[2][4] == "500.0 (1.25)");
    CHECK(cells[2][5] == "inb3 rise to y fall");

    const std::string csv = st::trees_csv({kit, d2ra}, {kTyp});
    CHECK(csv.find("typ,d2ra,7,0,245,3.5,150,5,500,1.25,inb3,rise,y,fall,") != std::string::npos);
    CHECK_THROWS_WITH(st::tree_cells({d2ra, kit}, "typ"), "does not start with the kit tree");
}
