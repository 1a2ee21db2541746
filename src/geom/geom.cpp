// =============================================================================
// geom.cpp : integer geometry, cells and spacing queries
// =============================================================================
#include "geom/geom.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace zurad::geom {

// -----------------------------------------------------------------------------
// Box
// -----------------------------------------------------------------------------
Box Box::from_corners(Coord ax, Coord ay, Coord bx, Coord by) {
    return Box{std::min(ax, bx), std::min(ay, by), std::max(ax, bx), std::max(ay, by)};
}

Box Box::centred(Coord cx, Coord cy, Coord width, Coord height) {
    if (width % 2 != 0 || height % 2 != 0) {
        throw std::invalid_argument("centred box needs even width and height");
    }
    return Box{cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2};
}

bool Box::overlaps(const Box& other) const {
    return x0 < other.x1 && other.x0 < x1 && y0 < other.y1 && other.y0 < y1;
}

bool Box::touches(const Box& other) const {
    return x0 <= other.x1 && other.x0 <= x1 && y0 <= other.y1 && other.y0 <= y1;
}

Box Box::moved(Coord dx, Coord dy) const { return Box{x0 + dx, y0 + dy, x1 + dx, y1 + dy}; }

Box Box::united(const Box& other) const {
    return Box{std::min(x0, other.x0), std::min(y0, other.y0), std::max(x1, other.x1),
               std::max(y1, other.y1)};
}

bool Box::operator==(const Box& other) const {
    return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
}

double distance(const Box& a, const Box& b) {
    const Coord dx = std::max<Coord>({0, a.x0 - b.x1, b.x0 - a.x1});
    const Coord dy = std::max<Coord>({0, a.y0 - b.y1, b.y0 - a.y1});
    return std::hypot(static_cast<double>(dx), static_cast<double>(dy));
}

// -----------------------------------------------------------------------------
// Layer
// -----------------------------------------------------------------------------
bool Layer::operator<(const Layer& other) const {
    return number != other.number ? number < other.number : datatype < other.datatype;
}

bool Layer::operator==(const Layer& other) const {
    return number == other.number && datatype == other.datatype;
}

// -----------------------------------------------------------------------------
// Cell
// -----------------------------------------------------------------------------
Cell::Cell(std::string name) : name_(std::move(name)) {
    if (name_.empty()) throw std::invalid_argument("cell needs a name");
}

void Cell::add_box(const Layer& layer, const Box& box) {
    if (box.empty()) throw std::invalid_argument("empty box in cell " + name_);
    boxes_[layer].push_back(box);
}

void Cell::add_polygon(const Polygon& polygon) {
    if (polygon.points.size() < 3) {
        throw std::invalid_argument("polygon with fewer than three points in cell " + name_);
    }
    polygons_.push_back(polygon);
}

void Cell::add_label(const Layer& layer, const std::string& text, Point at) {
    if (text.empty()) throw std::invalid_argument("empty label in cell " + name_);
    labels_.push_back(Label{layer, text, at});
}

std::vector<Box> Cell::boxes_on(const Layer& layer) const {
    auto found = boxes_.find(layer);
    return found == boxes_.end() ? std::vector<Box>{} : found->second;
}

Box Cell::bounds() const {
    bool first = true;
    Box result;
    auto take = [&](const Box& box) {
        result = first ? box : result.united(box);
        first = false;
    };
    for (const auto& [layer, boxes] : boxes_) {
        for (const auto& box : boxes) take(box);
    }
    for (const auto& polygon : polygons_) {
        for (const auto& point : polygon.points) take(Box{point.x, point.y, point.x, point.y});
    }
    if (first) throw std::logic_error("cell " + name_ + " is empty");
    return result;
}

void Cell::mirror_y(Coord axis) {
    for (auto& [layer, boxes] : boxes_) {
        for (auto& box : boxes) box = Box::from_corners(box.x0, 2 * axis - box.y0, box.x1, 2 * axis - box.y1);
    }
    for (auto& polygon : polygons_) {
        for (auto& point : polygon.points) point.y = 2 * axis - point.y;
    }
    for (auto& label : labels_) label.at.y = 2 * axis - label.at.y;
}

// -----------------------------------------------------------------------------
// Queries
// -----------------------------------------------------------------------------
double union_area_nm2(const std::vector<Box>& boxes) {
    std::vector<Coord> xs;
    for (const auto& box : boxes) {
        xs.push_back(box.x0);
        xs.push_back(box.x1);
    }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());

    double area = 0.0;
    for (std::size_t i = 0; i + 1 < xs.size(); ++i) {
        const Coord left = xs[i];
        const Coord right = xs[i + 1];
        std::vector<std::pair<Coord, Coord>> spans;
        for (const auto& box : boxes) {
            if (box.x0 <= left && box.x1 >= right) spans.emplace_back(box.y0, box.y1);
        }
        std::sort(spans.begin(), spans.end());
        Coord covered = 0;
        Coord top = std::numeric_limits<Coord>::min();
        for (const auto& [low, high] : spans) {
            const Coord start = std::max(low, top);
            if (high > start) covered += high - start;
            top = std::max(top, high);
        }
        area += static_cast<double>(covered) * static_cast<double>(right - left);
    }
    return area;
}

double least_spacing(const std::vector<Box>& a, const std::vector<Box>& b) {
    if (a.empty() || b.empty()) throw std::invalid_argument("least_spacing needs two non-empty sets");
    double least = std::numeric_limits<double>::infinity();
    for (const auto& first : a) {
        for (const auto& second : b) least = std::min(least, distance(first, second));
    }
    return least;
}

}  // namespace zurad::geom
