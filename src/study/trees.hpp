// =============================================================================
// trees.hpp : figures of the routed AND-NAND trees
// =============================================================================
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "spice/corner.hpp"
#include "study/study.hpp"

namespace zurad::study {

// One path line of flow/zr_tree_sta.tcl: from a driver input to a root output
struct TreePath {
    std::string input;
    bool input_rises = false;
    std::string output;  // y or z
    bool output_rises = false;
    double ns = 0;
};

// One tree as flow/zr_tree.tcl and flow/zr_tree_sta.tcl leave it
struct Tree {
    const Row* row = nullptr;
    int utilisation = 0;
    int cells = 0;                  // drivers left out
    double cell_area_um2 = 0;       // drivers left out
    int internal_nets = 0;
    double internal_wire_um = 0;    // nets between the tree's own cells
    std::string commit;
    std::map<std::string, TreePath> worst;  // by corner
};

// tree.txt, every line "key value"; throws std::runtime_error naming the file
// on a missing file, key or value, an unknown key or another row
Tree read_tree_figures(const std::filesystem::path& file, const Row& row);

// sta_CORNER.txt: the slowest of its path lines, which must be the one that
// its worst line names
TreePath read_tree_timing(const std::filesystem::path& file);

// DIR/ROW/tree.txt and DIR/ROW/sta_CORNER.txt of every row, read before any deck
std::vector<Tree> read_trees(const std::filesystem::path& dir, const std::vector<const Row*>& rows,
                             const std::vector<spice::Corner>& corners);

// ---- tables -------------------------------------------------------------------------
std::string trees_csv(const std::vector<Tree>& trees, const std::vector<spice::Corner>& corners);
std::vector<std::vector<std::string>> tree_cells(const std::vector<Tree>& trees, const std::string& corner);
std::string trees_text(const std::vector<Tree>& trees, const spice::Corner& corner);

}  // namespace zurad::study
