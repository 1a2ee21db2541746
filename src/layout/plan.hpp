// =============================================================================
// plan.hpp : cell plans that name the schematic's devices
// =============================================================================
#pragma once

#include <string>
#include <vector>

#include "layout/template.hpp"

namespace zurad::layout {

enum class Half { lower, upper };

// Grid index along x: slot k (diffusion) is 2k, gate column k is 2k + 1
constexpr int slot(int k) { return 2 * k; }
constexpr int gate(int k) { return 2 * k + 1; }

// -----------------------------------------------------------------------------
// Device rows
// -----------------------------------------------------------------------------
// One token a gate column, separated by blanks:
//   XNAME    device XNAME of the schematic, drain on the left
//   ~XNAME   the same device with source and drain exchanged
//   -        no device, the diffusion runs on past the column
//   .        no diffusion
// A device of several fingers takes one column a finger.
struct Row {
    Half half;
    Polarity polarity;
    std::string columns;
};

// -----------------------------------------------------------------------------
// Poly
// -----------------------------------------------------------------------------
// Consecutive devices of one column share an unbroken poly line unless the
// line is cut: between the NMOS and PMOS rows of a half, or between halves.
enum class CutPlace { lower, middle, upper };

struct Cut {
    int column;  // grid index of a gate column
    CutPlace place;
};

// outer: below the NMOS row, beside the VSS tie; inner: on the gap track
enum class JoinLevel { outer, inner };

struct Join {
    Half half;
    int from;  // grid indices of two gate columns
    int to;
    JoinLevel level;
};

// -----------------------------------------------------------------------------
// Metal1
// -----------------------------------------------------------------------------
struct Point {
    int index;
    std::string track;
};

// A path through its points. A point on a gate column that lies on a poly
// contact track gets a poly contact when that column has poly there.
struct Route {
    Half half;
    std::string net;
    std::vector<Point> points;
};

// Drawn like a route, at the pin width, with a pin shape and label
struct Pin {
    Half half;
    std::string net;
    std::vector<Point> points;
};

// -----------------------------------------------------------------------------
// Plan
// -----------------------------------------------------------------------------
struct Plan {
    std::string name;
    TemplateName frame = TemplateName::single_row;
    int sites = 0;
    std::vector<Row> rows;  // none for a fill cell
    std::vector<Cut> cuts;
    std::vector<Join> joins;
    std::vector<Route> routes;
    std::vector<Pin> pins;
};

}  // namespace zurad::layout
