// =============================================================================
// test_geom.cpp : boxes, cells and spacing queries
// =============================================================================
#include "check.hpp"

#include "geom/geom.hpp"

using zurad::geom::Box;
using zurad::geom::Cell;
using zurad::geom::Layer;
using zurad::geom::Point;
using zurad::geom::Polygon;

namespace {

const Layer kMetal{8, 0};

}  // namespace

// -----------------------------------------------------------------------------
// Box construction
// -----------------------------------------------------------------------------
TEST_CASE("box from corners in any order") {
    const Box expected{10, 20, 30, 40};
    CHECK(Box::from_corners(10, 20, 30, 40) == expected);
    CHECK(Box::from_corners(30, 40, 10, 20) == expected);
    CHECK(Box::from_corners(10, 40, 30, 20) == expected);
    CHECK(Box::from_corners(30, 20, 10, 40) == expected);
}

TEST_CASE("centred box") {
    CHECK(Box::centred(100, 200, 160, 40) == (Box{20, 180, 180, 220}));
    CHECK(Box::centred(-5, 0, 10, 2) == (Box{-10, -1, 0, 1}));
    CHECK_THROWS(Box::centred(0, 0, 161, 160));
    CHECK_THROWS(Box::centred(0, 0, 160, 161));
}

// -----------------------------------------------------------------------------
// Overlap, touch and distance
// -----------------------------------------------------------------------------
TEST_CASE("shared edge touches without overlapping") {
    const Box left{0, 0, 100, 100};
    const Box right{100, 0, 200, 100};
    CHECK(!left.overlaps(right));
    CHECK(!right.overlaps(left));
    CHECK(left.touches(right));
    CHECK(right.touches(left));
    CHECK_EQ(zurad::geom::distance(left, right), 0.0);

    const Box corner{100, 100, 200, 200};
    CHECK(!left.overlaps(corner));
    CHECK(left.touches(corner));
}

TEST_CASE("one nanometre apart neither touches nor overlaps") {
    const Box left{0, 0, 100, 100};
    const Box apart{101, 0, 200, 100};
    CHECK(!left.touches(apart));
    CHECK(!apart.touches(left));
    CHECK(!left.overlaps(apart));
    CHECK_EQ(zurad::geom::distance(left, apart), 1.0);

    const Box above{0, 101, 100, 200};
    CHECK(!left.touches(above));
    CHECK_EQ(zurad::geom::distance(above, left), 1.0);
}

TEST_CASE("one nanometre of overlap") {
    const Box left{0, 0, 100, 100};
    const Box into{99, 0, 200, 100};
    CHECK(left.overlaps(into));
    CHECK(into.overlaps(left));
    CHECK(left.touches(into));
    CHECK_EQ(zurad::geom::distance(left, into), 0.0);
}

TEST_CASE("distance along an axis and on a diagonal") {
    const Box origin{0, 0, 10, 10};
    const Box east{25, 0, 30, 10};
    const Box north{0, 40, 10, 50};
    CHECK_EQ(zurad::geom::distance(origin, east), 15.0);
    CHECK_EQ(zurad::geom::distance(east, origin), 15.0);
    CHECK_EQ(zurad::geom::distance(origin, north), 30.0);

    const Box diagonal{13, 14, 20, 20};
    CHECK_EQ(zurad::geom::distance(origin, diagonal), 5.0);
    CHECK_EQ(zurad::geom::distance(diagonal, origin), 5.0);

    const Box below_left{-40, -50, -30, -40};
    CHECK_EQ(zurad::geom::distance(origin, below_left), 50.0);
}

// -----------------------------------------------------------------------------
// Union area
// -----------------------------------------------------------------------------
TEST_CASE("union area counts overlap once") {
    CHECK_EQ(zurad::geom::union_area_nm2({{0, 0, 10, 10}, {5, 5, 15, 15}}), 175.0);
    CHECK_EQ(zurad::geom::union_area_nm2({{5, 5, 15, 15}, {0, 0, 10, 10}}), 175.0);
    CHECK_EQ(zurad::geom::union_area_nm2({{0, 0, 10, 10}, {2, 2, 4, 4}}), 100.0);
    CHECK_EQ(zurad::geom::union_area_nm2({{0, 0, 10, 10}, {0, 0, 10, 10}}), 100.0);
}

TEST_CASE("union area of disjoint and abutting boxes") {
    CHECK_EQ(zurad::geom::union_area_nm2({{0, 0, 10, 10}, {20, 0, 30, 5}}), 150.0);
    CHECK_EQ(zurad::geom::union_area_nm2({{0, 0, 10, 10}, {0, 30, 10, 40}}), 200.0);
    CHECK_EQ(zurad::geom::union_area_nm2({{0, 0, 10, 10}, {10, 0, 20, 10}}), 200.0);
}

TEST_CASE("union area of no boxes is zero") {
    CHECK_EQ(zurad::geom::union_area_nm2({}), 0.0);
}

// -----------------------------------------------------------------------------
// Least spacing
// -----------------------------------------------------------------------------
TEST_CASE("least spacing picks the nearest pair in any order") {
    const Box anchor{0, 0, 100, 100};
    const Box near{120, 0, 200, 100};  // 20 nm
    const Box far{150, 0, 200, 100};   // 50 nm

    CHECK_EQ(zurad::geom::least_spacing({anchor}, {near, far}), 20.0);
    CHECK_EQ(zurad::geom::least_spacing({anchor}, {far, near}), 20.0);
    CHECK_EQ(zurad::geom::least_spacing({near, far}, {anchor}), 20.0);
    CHECK_EQ(zurad::geom::least_spacing({far, near}, {anchor}), 20.0);

    const Box distant{0, 500, 100, 600};
    CHECK_EQ(zurad::geom::least_spacing({anchor, distant}, {far, near}), 20.0);
    CHECK_EQ(zurad::geom::least_spacing({distant, anchor}, {near, far}), 20.0);
}

TEST_CASE("least spacing of an empty set throws") {
    const Box anchor{0, 0, 100, 100};
    CHECK_THROWS(zurad::geom::least_spacing({}, {anchor}));
    CHECK_THROWS(zurad::geom::least_spacing({anchor}, {}));
    CHECK_THROWS(zurad::geom::least_spacing({}, {}));
}

// -----------------------------------------------------------------------------
// Cell contents
// -----------------------------------------------------------------------------
TEST_CASE("cell needs a name") {
    CHECK_THROWS(Cell(""));
    const Cell cell("zr_cell");
    CHECK_EQ(cell.name(), std::string("zr_cell"));
}

TEST_CASE("cell rejects empty boxes") {
    Cell cell("zr_cell");
    CHECK_THROWS(cell.add_box(kMetal, Box{0, 0, 0, 10}));
    CHECK_THROWS(cell.add_box(kMetal, Box{0, 0, 10, 0}));
    CHECK_THROWS(cell.add_box(kMetal, Box{10, 0, 0, 10}));
    CHECK(cell.boxes().empty());

    cell.add_box(kMetal, Box{0, 0, 1, 1});
    CHECK_EQ(cell.boxes_on(kMetal).size(), std::size_t{1});
    CHECK(cell.boxes_on(Layer{8, 2}).empty());
}

TEST_CASE("cell rejects polygons under three points") {
    Cell cell("zr_cell");
    CHECK_THROWS(cell.add_polygon(Polygon{kMetal, {}}));
    CHECK_THROWS(cell.add_polygon(Polygon{kMetal, {{0, 0}, {10, 0}}}));
    CHECK(cell.polygons().empty());

    cell.add_polygon(Polygon{kMetal, {{0, 0}, {10, 0}, {0, 10}}});
    CHECK_EQ(cell.polygons().size(), std::size_t{1});
}

TEST_CASE("cell rejects empty labels") {
    Cell cell("zr_cell");
    CHECK_THROWS(cell.add_label(Layer{8, 25}, "", Point{0, 0}));
    CHECK(cell.labels().empty());

    cell.add_label(Layer{8, 25}, "A", Point{0, 0});
    CHECK_EQ(cell.labels().size(), std::size_t{1});
}

// -----------------------------------------------------------------------------
// Mirror and bounds
// -----------------------------------------------------------------------------
TEST_CASE("mirror about a horizontal line") {
    Cell cell("zr_cell");
    cell.add_box(kMetal, Box{0, 10, 20, 30});
    cell.add_polygon(Polygon{kMetal, {{0, 0}, {40, 0}, {40, 60}}});
    cell.add_label(Layer{8, 25}, "Y", Point{5, 25});
    cell.mirror_y(100);

    CHECK(cell.boxes_on(kMetal).front() == (Box{0, 170, 20, 190}));
    const auto& points = cell.polygons().front().points;
    CHECK(points[0] == (Point{0, 200}));
    CHECK(points[1] == (Point{40, 200}));
    CHECK(points[2] == (Point{40, 140}));
    CHECK(cell.labels().front().at == (Point{5, 175}));

    cell.mirror_y(100);
    CHECK(cell.boxes_on(kMetal).front() == (Box{0, 10, 20, 30}));
    CHECK(cell.labels().front().at == (Point{5, 25}));
}

TEST_CASE("mirror about zero") {
    Cell cell("zr_cell");
    cell.add_box(kMetal, Box{-5, 10, 5, 40});
    cell.mirror_y(0);
    CHECK(cell.boxes_on(kMetal).front() == (Box{-5, -40, 5, -10}));
}

TEST_CASE("bounds of boxes and polygons") {
    Cell cell("zr_cell");
    cell.add_box(kMetal, Box{0, 0, 10, 10});
    cell.add_box(Layer{1, 0}, Box{-20, 5, 0, 15});
    cell.add_polygon(Polygon{kMetal, {{0, 0}, {30, 0}, {30, -8}}});
    CHECK(cell.bounds() == (Box{-20, -8, 30, 15}));
}

TEST_CASE("bounds of an empty cell throws") {
    Cell cell("zr_cell");
    CHECK_THROWS(cell.bounds());
}
