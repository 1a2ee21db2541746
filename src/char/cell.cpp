// =============================================================================
// cell.cpp : groups, side states and senses of a cell's arcs
// =============================================================================
#include "char/cell.hpp"

#include <set>
#include <stdexcept>

namespace zurad::characteriser {

namespace {

bool legal(const CellSpec& cell, const Levels& levels) {
    for (const auto& [leading, partner] : cell.pairs) {
        if (levels.at(leading) == levels.at(partner)) return false;
    }
    return true;
}

// every assignment of the named pins
std::vector<Levels> assignments(const std::vector<std::string>& pins) {
    std::vector<Levels> result;
    const std::size_t count = std::size_t{1} << pins.size();
    for (std::size_t code = 0; code < count; ++code) {
        Levels levels;
        for (std::size_t i = 0; i < pins.size(); ++i) levels[pins[i]] = ((code >> (pins.size() - 1 - i)) & 1U) != 0;
        result.push_back(levels);
    }
    return result;
}

}  // namespace

const std::string& CellSpec::partner_of(const std::string& pin) const {
    static const std::string none;
    for (const auto& [leading, partner] : pairs) {
        if (pin == leading) return partner;
        if (pin == partner) return leading;
    }
    return none;
}

const char* sense_name(Sense sense) {
    switch (sense) {
    case Sense::positive_unate: return "positive_unate";
    case Sense::negative_unate: return "negative_unate";
    default: return "non_unate";
    }
}

Levels point(const CellSpec& cell, const Group& group, const Levels& side, bool leading_high) {
    Levels levels = side;
    levels[group.leading] = leading_high;
    if (!group.partner.empty()) levels[group.partner] = !leading_high;
    if (levels.size() != cell.inputs.size()) throw std::invalid_argument(cell.name + ": a side state misses an input");
    return levels;
}

bool toggles(const CellSpec& cell, const Group& group, const Levels& side, const OutputPin& output, bool* rises_with_leading) {
    const bool low = output.function(point(cell, group, side, false));
    const bool high = output.function(point(cell, group, side, true));
    if (rises_with_leading != nullptr) *rises_with_leading = high && !low;
    return low != high;
}

std::vector<Group> groups(const CellSpec& cell) {
    std::vector<Group> result;
    for (const auto& input : cell.inputs) {
        const std::string& partner = cell.partner_of(input);
        bool is_partner = false;
        for (const auto& pair : cell.pairs) is_partner = is_partner || pair.second == input;
        if (is_partner) continue;

        Group group{input, partner, {}};
        std::vector<std::string> others;
        for (const auto& other : cell.inputs) {
            if (other != input && other != partner) others.push_back(other);
        }
        for (const auto& side : assignments(others)) {
            if (!legal(cell, point(cell, group, side, false))) continue;
            bool any = false;
            for (const auto& output : cell.outputs) any = any || toggles(cell, group, side, output, nullptr);
            if (any) group.sides.push_back(side);
        }
        if (group.sides.empty()) throw std::invalid_argument(cell.name + ": no output follows input " + input);
        result.push_back(group);
    }
    return result;
}

bool moved_alone(const CellSpec& cell, const Group& group, const std::string& pin, const OutputPin& output) {
    for (const auto& side : group.sides) {
        for (const bool leading_high : {false, true}) {
            const Levels before = point(cell, group, side, leading_high);
            const Levels after = point(cell, group, side, !leading_high);
            Levels alone = before;
            alone[pin] = after.at(pin);
            const bool target = output.function(after);
            if (output.function(before) != target && output.function(alone) == target) return true;
        }
    }
    return false;
}

bool keeps_arc(const CellSpec& cell, const Group& group, const std::string& pin, const OutputPin& output) {
    if (group.partner.empty()) return true;
    const std::string& partner = pin == group.leading ? group.partner : group.leading;
    return moved_alone(cell, group, pin, output) || !moved_alone(cell, group, partner, output);
}

void check_liberty_functions(const CellSpec& cell) {
    const auto all = groups(cell);
    for (const auto& output : cell.outputs) {
        const Function liberty(output.liberty_text());
        for (const auto& levels : steady_states(cell)) {
            if (liberty(levels) != output.function(levels)) {
                throw std::invalid_argument(cell.name + ": the Liberty function of " + output.name + " differs at " +
                                            when_of(cell, levels));
            }
        }
        std::set<std::string> kept;
        for (const auto& group : all) {
            for (const std::string& pin : {group.leading, group.partner}) {
                if (pin.empty()) continue;
                bool any = false;
                for (const auto& side : group.sides) any = any || toggles(cell, group, side, output, nullptr);
                if (any && keeps_arc(cell, group, pin, output)) kept.insert(pin);
            }
        }
        if (kept != liberty.pins()) {
            std::string names;
            for (const auto& pin : kept) names += (names.empty() ? "" : " ") + pin;
            throw std::invalid_argument(cell.name + ": the Liberty function of " + output.name + " must name the pins of its arcs (" +
                                        names + ")");
        }
    }
}

Sense sense(const CellSpec& cell, const Group& group, const std::string& pin, const OutputPin& output) {
    bool up = false;
    bool down = false;
    for (const auto& side : group.sides) {
        bool rises = false;
        if (!toggles(cell, group, side, output, &rises)) continue;
        (rises ? up : down) = true;
    }
    if (pin == group.partner) std::swap(up, down);
    if (up && !down) return Sense::positive_unate;
    if (down && !up) return Sense::negative_unate;
    return Sense::non_unate;
}

std::vector<Levels> steady_states(const CellSpec& cell) {
    std::vector<Levels> result;
    for (const auto& levels : assignments(cell.inputs)) {
        if (legal(cell, levels)) result.push_back(levels);
    }
    return result;
}

std::string when_of(const CellSpec& cell, const Levels& levels) {
    std::string text;
    for (const auto& input : cell.inputs) {
        if (!text.empty()) text += "&";
        text += (levels.at(input) ? "" : "!") + input;
    }
    return text;
}

}  // namespace zurad::characteriser
