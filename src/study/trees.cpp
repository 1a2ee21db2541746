// =============================================================================
// trees.cpp : reading and tabling the routed AND-NAND trees
// =============================================================================
#include "study/trees.hpp"

#include <cmath>
#include <cstdlib>
#include <iomanip>
#include <set>
#include <sstream>
#include <stdexcept>

#include "spice/netlist.hpp"

namespace zurad::study {

namespace fs = std::filesystem;

namespace {

double number_of(const std::string& text, const fs::path& file, const std::string& what) {
    const char* begin = text.c_str();
    char* end = nullptr;
    const double value = std::strtod(begin, &end);
    if (text.empty() || end != begin + text.size() || !std::isfinite(value)) {
        throw std::runtime_error(file.string() + ": " + what + " is not a number: '" + text + "'");
    }
    return value;
}

int count_of(const std::string& text, const fs::path& file, const std::string& what) {
    const double value = number_of(text, file, what);
    if (value < 0 || value != std::floor(value)) {
        throw std::runtime_error(file.string() + ": " + what + " is not a count: '" + text + "'");
    }
    return static_cast<int>(value);
}

bool edge_of(const std::string& text, const fs::path& file) {
    if (text == "rise") return true;
    if (text == "fall") return false;
    throw std::runtime_error(file.string() + ": '" + text + "' is no edge");
}

std::string path_text(const TreePath& path) {
    return path.input + (path.input_rises ? " rise" : " fall") + " to " + path.output + (path.output_rises ? " rise" : " fall");
}

// ---- columns ------------------------------------------------------------------------
struct Column {
    std::string key;
    std::string title;
    int digits;
    double (*value)(const Tree&, const std::string&);
};

const std::vector<Column>& columns() {
    static const std::vector<Column> list = {
        {"cell_area_um2", "cell area (um2)", 2, [](const Tree& t, const std::string&) { return t.cell_area_um2; }},
        {"wire_um", "wire (um)", 1, [](const Tree& t, const std::string&) { return t.internal_wire_um; }},
        {"delay_ps", "delay (ps)", 1, [](const Tree& t, const std::string& corner) { return t.worst.at(corner).ns * 1000; }},
    };
    return list;
}

const Tree& kit_tree(const std::vector<Tree>& trees) {
    if (trees.empty() || trees.front().row->id != "kit") throw std::invalid_argument("the tree table does not start with the kit tree");
    return trees.front();
}

double ratio(const std::vector<Tree>& trees, const Tree& tree, const Column& column, const std::string& corner) {
    const double base = column.value(kit_tree(trees), corner);
    if (!(base > 0)) throw std::runtime_error("the kit tree's " + column.key + " at " + corner + " is not above zero");
    return column.value(tree, corner) / base;
}

}  // namespace

// ---- reading ------------------------------------------------------------------------
Tree read_tree_figures(const fs::path& file, const Row& row) {
    const std::string text = spice::read_text(file);
    static const std::set<std::string> known = {"tree",          "utilisation",      "cells",  "cell_area_um2",
                                                "driver_area_um2", "internal_nets", "internal_wire_um", "die_um",
                                                "commit",        "seconds"};
    std::map<std::string, std::string> values;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream words(line);
        std::string key;
        std::string value;
        words >> key;
        std::getline(words >> std::ws, value);
        while (!value.empty() && (value.back() == ' ' || value.back() == '\r')) value.pop_back();
        if (!known.count(key)) throw std::runtime_error(file.string() + ": unknown line '" + line + "'");
        if (value.empty()) throw std::runtime_error(file.string() + ": " + key + " has no value");
        if (!values.emplace(key, value).second) throw std::runtime_error(file.string() + ": " + key + " is given twice");
    }
    for (const auto& key : known) {
        if (!values.count(key)) throw std::runtime_error(file.string() + ": no " + key + " line");
    }
    if (values.at("tree") != row.id) {
        throw std::runtime_error(file.string() + ": holds the " + values.at("tree") + " tree, not " + row.id);
    }

    Tree tree;
    tree.row = &row;
    tree.utilisation = count_of(values.at("utilisation"), file, "utilisation");
    tree.cells = count_of(values.at("cells"), file, "cells");
    tree.cell_area_um2 = number_of(values.at("cell_area_um2"), file, "cell_area_um2");
    tree.internal_nets = count_of(values.at("internal_nets"), file, "internal_nets");
    tree.internal_wire_um = number_of(values.at("internal_wire_um"), file, "internal_wire_um");
    tree.commit = values.at("commit");
    if (tree.cells == 0 || !(tree.cell_area_um2 > 0)) throw std::runtime_error(file.string() + ": the tree holds no cell");
    if (tree.internal_nets == 0 || !(tree.internal_wire_um > 0)) {
        throw std::runtime_error(file.string() + ": the tree has no routed internal net");
    }
    return tree;
}

TreePath read_tree_timing(const fs::path& file) {
    const std::string text = spice::read_text(file);
    std::vector<TreePath> paths;
    std::vector<TreePath> named;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream words(line);
        std::string kind;
        std::string input;
        std::string input_edge;
        std::string output;
        std::string output_edge;
        std::string ns;
        std::string rest;
        words >> kind >> input >> input_edge >> output >> output_edge >> ns;
        if ((kind != "path" && kind != "worst") || ns.empty() || (words >> rest)) {
            throw std::runtime_error(file.string() + ": unknown line '" + line + "'");
        }
        if (output != "y" && output != "z") throw std::runtime_error(file.string() + ": '" + output + "' is no root output");
        TreePath path{input, edge_of(input_edge, file), output, edge_of(output_edge, file), number_of(ns, file, "delay")};
        if (!(path.ns > 0)) throw std::runtime_error(file.string() + ": delay " + ns + " ns is not above zero");
        (kind == "path" ? paths : named).push_back(path);
    }
    if (paths.empty()) throw std::runtime_error(file.string() + ": no path line");
    if (named.size() != 1) throw std::runtime_error(file.string() + ": expected one worst line, found " + std::to_string(named.size()));

    // Paths that print alike can differ below the printed digits, so the worst
    // line may name any of the slowest.
    const TreePath* slowest = &paths.front();
    for (const auto& path : paths) {
        if (path.ns > slowest->ns) slowest = &path;
    }
    const TreePath& worst = named.front();
    for (const auto& path : paths) {
        if (path.ns == slowest->ns && worst.ns == path.ns && worst.input == path.input && worst.output == path.output &&
            worst.input_rises == path.input_rises && worst.output_rises == path.output_rises) {
            return path;
        }
    }
    throw std::runtime_error(file.string() + ": the worst line names " + path_text(worst) + ", " + fixed(worst.ns, 4) +
                             " ns, but the slowest path is " + path_text(*slowest) + ", " + fixed(slowest->ns, 4) + " ns");
}

std::vector<Tree> read_trees(const fs::path& dir, const std::vector<const Row*>& rows, const std::vector<spice::Corner>& corners) {
    if (dir.empty()) throw std::invalid_argument("no folder of routed trees given");
    std::vector<Tree> trees;
    for (const Row* row : rows) {
        const fs::path folder = dir / row->id;
        if (!fs::is_directory(folder)) {
            throw std::runtime_error("no routed " + row->id + " tree in " + folder.string() + " (make trees)");
        }
        Tree tree = read_tree_figures(folder / "tree.txt", *row);
        for (const auto& corner : corners) {
            tree.worst[corner.name] = read_tree_timing(folder / ("sta_" + corner.name + ".txt"));
        }
        trees.push_back(tree);
    }
    for (const auto& tree : trees) {
        if (tree.utilisation != trees.front().utilisation) {
            throw std::runtime_error("the " + tree.row->id + " tree was placed at " + std::to_string(tree.utilisation) +
                                     "% utilisation and the " + trees.front().row->id + " tree at " +
                                     std::to_string(trees.front().utilisation) + "%");
        }
    }
    return trees;
}

// ---- tables -------------------------------------------------------------------------
std::string trees_csv(const std::vector<Tree>& trees, const std::vector<spice::Corner>& corners) {
    std::ostringstream out;
    out << "corner,row,cells,internal_nets";
    for (const auto& column : columns()) out << "," << column.key << "," << column.key << "_ratio";
    out << ",input,input_edge,output,output_edge,utilisation,commit\n";
    for (const auto& corner : corners) {
        kit_tree(trees);
        for (const auto& tree : trees) {
            const TreePath& path = tree.worst.at(corner.name);
            out << corner.name << "," << tree.row->id << "," << tree.cells << "," << tree.internal_nets;
            for (const auto& column : columns()) {
                out << "," << std::setprecision(10) << column.value(tree, corner.name) << "," << std::setprecision(6)
                    << ratio(trees, tree, column, corner.name);
            }
            out << "," << path.input << "," << (path.input_rises ? "rise" : "fall") << "," << path.output << ","
                << (path.output_rises ? "rise" : "fall") << "," << tree.utilisation << "," << tree.commit << "\n";
        }
    }
    return out.str();
}

std::vector<std::vector<std::string>> tree_cells(const std::vector<Tree>& trees, const std::string& corner) {
    std::vector<std::vector<std::string>> cells;
    std::vector<std::string> head{"tree", "cells"};
    for (const auto& column : columns()) head.push_back(column.title);
    head.push_back("worst path");
    cells.push_back(head);
    kit_tree(trees);
    for (const auto& tree : trees) {
        std::vector<std::string> line{tree.row->title, std::to_string(tree.cells)};
        for (const auto& column : columns()) {
            std::string text = fixed(column.value(tree, corner), column.digits);
            if (tree.row->id != "kit") text += " (" + fixed(ratio(trees, tree, column, corner), 2) + ")";
            line.push_back(text);
        }
        line.push_back(path_text(tree.worst.at(corner)));
        cells.push_back(line);
    }
    return cells;
}

std::string trees_text(const std::vector<Tree>& trees, const spice::Corner& corner) {
    std::ostringstream out;
    out << "routed trees at " << corner.name << ", ratio to the kit tree in parentheses\n"
        << text_table(tree_cells(trees, corner.name));
    return out.str();
}

}  // namespace zurad::study
