// =============================================================================
// routes.cpp : Metal1 routes and pins of the plan
// =============================================================================
#include "layout/builder.hpp"

#include <algorithm>

namespace zurad::layout::detail {

void Builder::add_routes() {
    for (const auto& route : plan_.routes) add_path(route.half, route.net, route.points, frame_.wire_width, Kind::route);
    for (const auto& pin : plan_.pins) {
        if (!schematic_.is_port(pin.net) || pin.net == kPower || pin.net == kGround) {
            refuse("pin " + pin.net + " names no signal port of " + schematic_.source);
        }
        add_path(pin.half, pin.net, pin.points, frame_.pin_width, Kind::pin);
    }
}

void Builder::add_path(Half half, const std::string& net, const std::vector<Point>& points, Coord width, Kind kind) {
    const std::string name = std::string(kind == Kind::pin ? "pin " : "route of ") + net;
    if (!net_exists(net)) refuse(name + ": " + schematic_.source + " has no net " + net);
    if (half == Half::upper && frame_.halves < 2) refuse(name + " lies in an upper half the template lacks");
    if (points.size() < 2) refuse(name + " needs two points or more");
    if (kind == Kind::pin && points.size() != 2) refuse(name + " must be one straight piece, two points");
    for (std::size_t index = 0; index < points.size(); ++index) {
        const Point& point = points[index];
        if (point.index < 0 || point.index > 2 * columns_) {
            refuse(name + ": grid " + std::to_string(point.index) + " lies outside the plan's 0 to " +
                   std::to_string(2 * columns_));
        }
        if (!frame_.has_track(point.track)) refuse(name + ": template " + frame_.name + " has no track " + point.track);
        if (index == 0) continue;
        const Point& before = points[index - 1];
        if (before.index != point.index && before.track != point.track) {
            refuse(name + ": the segment from grid " + std::to_string(before.index) + " to " +
                   std::to_string(point.index) + " is diagonal");
        }
        const Coord ax = x(before.index);
        const Coord bx = x(point.index);
        const Coord ay = frame_.track(before.track);
        const Coord by = frame_.track(point.track);
        if (ax == bx && ay == by) refuse(name + " has a segment of no length at grid " + std::to_string(point.index));

        // A pin is as wide as a Via1 needs across its length and ends like
        // a wire, so that it keeps the wire spacing at its ends.
        const Coord across = width / 2;
        const Coord along = kind == Kind::pin ? frame_.wire_width / 2 : width / 2;
        const Coord half_x = ay == by ? along : across;
        const Coord half_y = ay == by ? across : along;
        const Box box = local(half, std::min(ax, bx) - half_x, std::min(ay, by) - half_y,
                              std::max(ax, bx) + half_x, std::max(ay, by) + half_y);
        if (box.x0 < 0 || box.x1 > result_.width) {
            refuse(name + " reaches past the cell side at grid " + std::to_string(point.index));
        }
        metal_.push_back(Shape{net, box, kind,
                               name + " from grid " + std::to_string(before.index) + " " + before.track + " to " +
                                   std::to_string(point.index) + " " + point.track,
                               nodes_.add()});
    }
    paths_.push_back(Path{half, net, points, kind});
}

bool Builder::net_exists(const std::string& net) const {
    if (schematic_.is_port(net)) return true;
    return std::any_of(schematic_.devices.begin(), schematic_.devices.end(), [&](const spice::Device& device) {
        return device.drain == net || device.gate == net || device.source == net;
    });
}

}  // namespace zurad::layout::detail
