// =============================================================================
// geom.hpp : integer geometry, cells and spacing queries
// =============================================================================
#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

namespace zurad::geom {

using Coord = std::int64_t;  // nanometres

struct Point {
    Coord x = 0;
    Coord y = 0;
    bool operator==(const Point& other) const { return x == other.x && y == other.y; }
};

// ---------------------------------------------------------------------------
// Box
// ---------------------------------------------------------------------------
struct Box {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    static Box from_corners(Coord ax, Coord ay, Coord bx, Coord by);
    static Box centred(Coord cx, Coord cy, Coord width, Coord height);

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    bool overlaps(const Box& other) const;
    bool touches(const Box& other) const;
    Box moved(Coord dx, Coord dy) const;
    Box united(const Box& other) const;
    bool operator==(const Box& other) const;
};

// least Euclidean distance between two boxes; zero where they touch or overlap
double distance(const Box& a, const Box& b);

// ---------------------------------------------------------------------------
// Layers
// ---------------------------------------------------------------------------
struct Layer {
    int number = 0;
    int datatype = 0;
    bool operator<(const Layer& other) const;
    bool operator==(const Layer& other) const;
};

struct Polygon {
    Layer layer;
    std::vector<Point> points;  // closed implicitly, counter-clockwise not required
};

struct Label {
    Layer layer;
    std::string text;
    Point at;
};

// ---------------------------------------------------------------------------
// Cell
// ---------------------------------------------------------------------------
class Cell {
public:
    explicit Cell(std::string name);

    const std::string& name() const { return name_; }

    void add_box(const Layer& layer, const Box& box);
    void add_polygon(const Polygon& polygon);
    void add_label(const Layer& layer, const std::string& text, Point at);

    const std::map<Layer, std::vector<Box>>& boxes() const { return boxes_; }
    const std::vector<Polygon>& polygons() const { return polygons_; }
    const std::vector<Label>& labels() const { return labels_; }
    std::vector<Box> boxes_on(const Layer& layer) const;

    Box bounds() const;

    // mirror about the horizontal line y = axis
    void mirror_y(Coord axis);

private:
    std::string name_;
    std::map<Layer, std::vector<Box>> boxes_;
    std::vector<Polygon> polygons_;
    std::vector<Label> labels_;
};

// ---------------------------------------------------------------------------
// Queries
// ---------------------------------------------------------------------------

// area covered by the union of the boxes, counted once where they overlap
double union_area_nm2(const std::vector<Box>& boxes);

// least distance between any box of a and any box of b; throws on an empty set
double least_spacing(const std::vector<Box>& a, const std::vector<Box>& b);

}  // namespace zurad::geom
