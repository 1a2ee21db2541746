// =============================================================================
// diffusion.cpp : source and drain diffusion area by net
// =============================================================================
#include "layout/diffusion.hpp"

#include <algorithm>
#include <numeric>
#include <stdexcept>
#include <vector>

#include "tech/sg13g2.hpp"

namespace zurad::layout {

namespace {

std::vector<Coord> edges(const std::vector<Box>& boxes, bool along_x) {
    std::vector<Coord> result;
    for (const auto& box : boxes) {
        result.push_back(along_x ? box.x0 : box.y0);
        result.push_back(along_x ? box.x1 : box.y1);
    }
    std::sort(result.begin(), result.end());
    result.erase(std::unique(result.begin(), result.end()), result.end());
    return result;
}

bool inside(const std::vector<Box>& boxes, Coord x2, Coord y2) {
    for (const auto& box : boxes) {
        if (2 * box.x0 < x2 && x2 < 2 * box.x1 && 2 * box.y0 < y2 && y2 < 2 * box.y1) return true;
    }
    return false;
}

std::size_t root(std::vector<std::size_t>& parent, std::size_t node) {
    while (parent[node] != node) node = parent[node] = parent[parent[node]];
    return node;
}

}  // namespace

std::map<std::string, double> diffusion_area_um2(const Layout& layout) {
    const auto activ = layout.cell.boxes_on(tech::layer::Activ);
    const auto poly = layout.cell.boxes_on(tech::layer::GatPoly);
    for (const auto& polygon : layout.cell.polygons()) {
        if (polygon.layer == tech::layer::Activ || polygon.layer == tech::layer::GatPoly) {
            throw std::invalid_argument(layout.cell.name() + ": diffusion area is read from boxes only");
        }
    }
    std::vector<Box> both = activ;
    both.insert(both.end(), poly.begin(), poly.end());
    const auto xs = edges(both, true);
    const auto ys = edges(both, false);
    if (xs.size() < 2 || ys.size() < 2) return {};

    // grid of the edges, each tile in or out of diffusion
    const std::size_t columns = xs.size() - 1;
    const std::size_t rows = ys.size() - 1;
    std::vector<bool> open(columns * rows, false);
    for (std::size_t row = 0; row < rows; ++row) {
        for (std::size_t column = 0; column < columns; ++column) {
            const Coord x2 = xs[column] + xs[column + 1];
            const Coord y2 = ys[row] + ys[row + 1];
            open[row * columns + column] = inside(activ, x2, y2) && !inside(poly, x2, y2);
        }
    }

    // islands
    std::vector<std::size_t> parent(open.size());
    std::iota(parent.begin(), parent.end(), std::size_t{0});
    for (std::size_t row = 0; row < rows; ++row) {
        for (std::size_t column = 0; column < columns; ++column) {
            const std::size_t tile = row * columns + column;
            if (!open[tile]) continue;
            if (column + 1 < columns && open[tile + 1]) parent[root(parent, tile + 1)] = root(parent, tile);
            if (row + 1 < rows && open[tile + columns]) parent[root(parent, tile + columns)] = root(parent, tile);
        }
    }

    // island names from the contacts
    std::map<std::size_t, std::string> names;
    for (const auto& contact : layout.contacts) {
        const Coord x2 = contact.box.x0 + contact.box.x1;
        const Coord y2 = contact.box.y0 + contact.box.y1;
        if (!inside(activ, x2, y2) || inside(poly, x2, y2)) continue;
        const auto column = static_cast<std::size_t>(std::upper_bound(xs.begin(), xs.end(), x2 / 2) - xs.begin()) - 1;
        const auto row = static_cast<std::size_t>(std::upper_bound(ys.begin(), ys.end(), y2 / 2) - ys.begin()) - 1;
        if (!open[row * columns + column]) {
            throw std::logic_error(layout.cell.name() + ": contact of " + contact.net + " off its diffusion tile");
        }
        const std::size_t island = root(parent, row * columns + column);
        const auto [at, added] = names.emplace(island, contact.net);
        if (!added && at->second != contact.net) {
            throw std::invalid_argument(layout.cell.name() + ": one diffusion island holds contacts of " + at->second +
                                        " and " + contact.net);
        }
    }

    std::map<std::string, double> result;
    for (std::size_t row = 0; row < rows; ++row) {
        for (std::size_t column = 0; column < columns; ++column) {
            const std::size_t tile = row * columns + column;
            if (!open[tile]) continue;
            const auto name = names.find(root(parent, tile));
            if (name == names.end()) continue;
            const double width = static_cast<double>(xs[column + 1] - xs[column]);
            const double height = static_cast<double>(ys[row + 1] - ys[row]);
            result[name->second] += width * height * 1e-6;
        }
    }
    return result;
}

}  // namespace zurad::layout
