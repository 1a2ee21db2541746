// =============================================================================
// checks.cpp : short and net checks before drawing
// =============================================================================
#include "layout/builder.hpp"

#include <algorithm>

namespace zurad::layout::detail {

void Builder::check_shorts(const std::vector<Shape>& shapes, const std::string& layer_name) const {
    for (std::size_t first = 0; first < shapes.size(); ++first) {
        for (std::size_t second = first + 1; second < shapes.size(); ++second) {
            const Shape& one = shapes[first];
            const Shape& other = shapes[second];
            if (one.net != other.net && one.box.touches(other.box)) {
                refuse(layer_name + " of " + one.net + " (" + one.what + ") meets " + layer_name + " of " +
                       other.net + " (" + other.what + ")");
            }
        }
    }
}

void Builder::join_touching(std::vector<Shape>& shapes) {
    for (std::size_t first = 0; first < shapes.size(); ++first) {
        for (std::size_t second = first + 1; second < shapes.size(); ++second) {
            if (shapes[first].net == shapes[second].net && shapes[first].box.touches(shapes[second].box)) {
                nodes_.join(shapes[first].node, shapes[second].node);
            }
        }
    }
}

// Every net must be one piece: its contacted slots, gates, pins and routes.
void Builder::check_nets() {
    join_touching(metal_);
    join_touching(poly_);

    std::map<std::string, std::vector<std::pair<int, std::string>>> members;
    for (const auto& region : regions_) {
        if (region.contacted) members[region.net].emplace_back(region.node, region.where);
    }
    for (const auto& line : lines_) members[line.net].emplace_back(line.node, "gate poly of " + line.where);
    for (const auto& shape : metal_) {
        if (shape.kind == Kind::route || shape.kind == Kind::pin || shape.kind == Kind::rail) {
            members[shape.net].emplace_back(shape.node, shape.what);
        }
    }

    for (const auto& [net, list] : members) {
        std::map<int, std::string> pieces;
        for (const auto& [node, what] : list) pieces.emplace(nodes_.find(node), what);
        if (pieces.size() > 1) {
            std::string message = "net " + net + " lies in " + std::to_string(pieces.size()) +
                                  " pieces with no route between them:";
            for (const auto& [root, what] : pieces) message += " [" + what + "]";
            refuse(message);
        }
    }

    for (const auto& port : schematic_.ports) {
        if (port == kPower || port == kGround || pieces_.empty()) continue;
        const bool pinned = std::any_of(plan_.pins.begin(), plan_.pins.end(),
                                        [&](const Pin& pin) { return pin.net == port; });
        if (!pinned) refuse("port " + port + " has no pin");
    }
}

}  // namespace zurad::layout::detail
