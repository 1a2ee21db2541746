// =============================================================================
// d2ra.cpp : D2RA synthesis rule, checker and switch-level evaluation
// =============================================================================
#include "logic/d2ra.hpp"

#include <algorithm>
#include <cctype>
#include <memory>
#include <numeric>
#include <set>
#include <stdexcept>
#include <utility>

namespace zurad::logic {

namespace {

bool is_name_start(char c) {
    return std::isalpha(static_cast<unsigned char>(c)) != 0 || c == '_';
}

bool is_name_char(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) != 0 || c == '_';
}

bool is_bits(const std::string& point) {
    return std::all_of(point.begin(), point.end(), [](char c) { return c == '0' || c == '1'; });
}

std::string pair_text(const Outputs& outputs) {
    return std::string(1, outputs.y) + outputs.z;
}

// -----------------------------------------------------------------------------
// Input lists
// -----------------------------------------------------------------------------
void require_names(const std::vector<std::string>& inputs) {
    if (inputs.size() > max_inputs) {
        throw std::invalid_argument(std::to_string(inputs.size()) + " inputs, at most " +
                                    std::to_string(max_inputs) + " are supported");
    }
    std::set<std::string> seen;
    for (const auto& name : inputs) {
        if (name.empty() || !is_name_start(name[0]) || !std::all_of(name.begin(), name.end(), is_name_char)) {
            throw std::invalid_argument("input name '" + name + "' is not a plain identifier");
        }
        if (!seen.insert(name).second) throw std::invalid_argument("input " + name + " listed twice");
    }
}

void require_pairs(const std::vector<std::string>& inputs) {
    require_names(inputs);
    if (inputs.empty() || inputs.size() % 2 != 0) {
        throw std::invalid_argument(std::to_string(inputs.size()) +
                                    " inputs do not form complementary pairs");
    }
}

std::vector<bool> true_literals(const std::string& point) {
    std::vector<bool> literals;
    for (std::size_t i = 0; i < point.size(); i += 2) literals.push_back(point[i] == '1');
    return literals;
}

bool has_zero_pair(const std::string& point) {
    for (std::size_t i = 0; i + 1 < point.size(); i += 2) {
        if (point[i] == '0' && point[i + 1] == '0') return true;
    }
    return false;
}

// -----------------------------------------------------------------------------
// Expression reader
// -----------------------------------------------------------------------------
struct Node {
    enum class Kind { literal, all, any };
    Kind kind = Kind::literal;
    std::size_t input = 0;
    std::vector<Node> children;

    bool operator()(const std::string& point) const {
        switch (kind) {
            case Kind::literal: return point[input] == '1';
            case Kind::all:
                return std::all_of(children.begin(), children.end(), [&](const Node& child) { return child(point); });
            case Kind::any:
                return std::any_of(children.begin(), children.end(), [&](const Node& child) { return child(point); });
        }
        return false;
    }
};

class Parser {
public:
    Parser(const std::string& text, const std::vector<std::string>& inputs) : text_(text), inputs_(inputs) {}

    Node parse() {
        Node root = sum(0);
        skip_spaces();
        if (position_ < text_.size()) fail(std::string("unexpected '") + text_[position_] + "'");
        return root;
    }

private:
    Node sum(int depth) {
        return chain('+', Node::Kind::any, depth);
    }

    Node product(int depth) {
        return chain('.', Node::Kind::all, depth);
    }

    Node chain(char joiner, Node::Kind kind, int depth) {
        Node node;
        node.kind = kind;
        node.children.push_back(kind == Node::Kind::any ? product(depth) : factor(depth));
        while (true) {
            skip_spaces();
            if (position_ >= text_.size() || text_[position_] != joiner) break;
            ++position_;
            node.children.push_back(kind == Node::Kind::any ? product(depth) : factor(depth));
        }
        if (node.children.size() == 1) return std::move(node.children.front());
        return node;
    }

    Node factor(int depth) {
        skip_spaces();
        if (position_ >= text_.size()) fail("expected an input or '(' at the end");

        const char next = text_[position_];
        if (next == '(') {
            if (depth + 1 > max_nesting) {
                fail("more than " + std::to_string(max_nesting) + " levels of parentheses");
            }
            ++position_;
            Node inner = sum(depth + 1);
            skip_spaces();
            if (position_ >= text_.size() || text_[position_] != ')') fail("expected ')'");
            ++position_;
            return inner;
        }
        if (!is_name_start(next)) fail(std::string("unexpected '") + next + "'");

        const std::size_t start = position_;
        while (position_ < text_.size() && is_name_char(text_[position_])) ++position_;
        const std::string name = text_.substr(start, position_ - start);
        const auto found = std::find(inputs_.begin(), inputs_.end(), name);
        if (found == inputs_.end()) {
            position_ = start;
            fail("unknown input " + name);
        }
        Node literal;
        literal.input = static_cast<std::size_t>(found - inputs_.begin());
        return literal;
    }

    void skip_spaces() {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])) != 0) {
            ++position_;
        }
    }

    [[noreturn]] void fail(const std::string& message) const {
        throw std::invalid_argument("expression \"" + text_ + "\", column " + std::to_string(position_ + 1) +
                                    ": " + message);
    }

    const std::string& text_;
    const std::vector<std::string>& inputs_;
    std::size_t position_ = 0;
};

// -----------------------------------------------------------------------------
// Net groups
// -----------------------------------------------------------------------------
class Groups {
public:
    explicit Groups(std::size_t count) : parent_(count) {
        std::iota(parent_.begin(), parent_.end(), std::size_t{0});
    }

    std::size_t root(std::size_t net) {
        while (parent_[net] != net) {
            parent_[net] = parent_[parent_[net]];
            net = parent_[net];
        }
        return net;
    }

    void join(std::size_t first, std::size_t second) {
        parent_[root(first)] = root(second);
    }

private:
    std::vector<std::size_t> parent_;
};

}  // namespace

// -----------------------------------------------------------------------------
// Points
// -----------------------------------------------------------------------------
std::vector<std::string> all_points(std::size_t inputs) {
    if (inputs == 0 || inputs > max_inputs) {
        throw std::invalid_argument(std::to_string(inputs) + " inputs, expected 1 to " + std::to_string(max_inputs));
    }
    const std::size_t count = std::size_t{1} << inputs;
    std::vector<std::string> points;
    points.reserve(count);
    for (std::size_t value = 0; value < count; ++value) {
        std::string point(inputs, '0');
        for (std::size_t i = 0; i < inputs; ++i) {
            if ((value >> (inputs - 1 - i)) & 1U) point[i] = '1';
        }
        points.push_back(point);
    }
    return points;
}

PointClass classify(const std::string& point) {
    if (point.empty()) throw std::invalid_argument("empty point");
    if (!is_bits(point)) throw std::invalid_argument("point '" + point + "' holds a character other than 0 and 1");
    if (point.size() % 2 != 0) throw std::invalid_argument("point " + point + " has an odd number of inputs");

    if (point.find('1') == std::string::npos) return PointClass::gravity_zero;
    if (point.find('0') == std::string::npos) return PointClass::gravity_one;
    for (std::size_t i = 0; i < point.size(); i += 2) {
        if (point[i] == point[i + 1]) return PointClass::faulty;
    }
    return PointClass::correct;
}

// -----------------------------------------------------------------------------
// Tables
// -----------------------------------------------------------------------------
bool operator==(const Outputs& first, const Outputs& second) {
    return first.y == second.y && first.z == second.z;
}

bool operator!=(const Outputs& first, const Outputs& second) {
    return !(first == second);
}

std::vector<std::string> differing_points(const Table& first, const Table& second) {
    std::set<std::string> points;
    for (const auto& [point, outputs] : first.rows) {
        const auto other = second.rows.find(point);
        if (other == second.rows.end() || other->second != outputs) points.insert(point);
    }
    for (const auto& [point, outputs] : second.rows) {
        if (first.rows.count(point) == 0) points.insert(point);
    }
    return {points.begin(), points.end()};
}

// -----------------------------------------------------------------------------
// Synthesis
// -----------------------------------------------------------------------------
Table synthesise(const std::vector<std::string>& inputs, const Function& z) {
    require_pairs(inputs);
    if (!z) throw std::invalid_argument("no function to synthesise");

    // A point lies above some correct point exactly when none of its pairs is
    // 00, so the test needs no search over the correct points.
    Table table{inputs, {}};
    for (const auto& point : all_points(inputs.size())) {
        if (classify(point) == PointClass::correct) {
            const bool value = z(true_literals(point));
            table.rows[point] = {value ? '0' : '1', value ? '1' : '0'};
        } else if (has_zero_pair(point)) {
            table.rows[point] = {'1', '1'};
        } else {
            table.rows[point] = {'0', '0'};
        }
    }
    return table;
}

Table network_table(const std::vector<std::string>& inputs, const PointFunction& y_pull_down,
                    const PointFunction& z_pull_down) {
    require_pairs(inputs);
    if (!y_pull_down || !z_pull_down) throw std::invalid_argument("missing pull-down network");

    Table table{inputs, {}};
    for (const auto& point : all_points(inputs.size())) {
        table.rows[point] = {y_pull_down(point) ? '0' : '1', z_pull_down(point) ? '0' : '1'};
    }
    return table;
}

std::vector<std::string> minimal_true_points(const Table& table, Half half) {
    require_pairs(table.inputs);
    const char which = half == Half::y ? 'Y' : 'Z';

    std::set<std::string> zeros;
    for (const auto& point : all_points(table.inputs.size())) {
        const auto row = table.rows.find(point);
        if (row == table.rows.end()) throw std::invalid_argument("point " + point + " is missing from the table");
        const char value = half == Half::y ? row->second.y : row->second.z;
        if (value != '0' && value != '1') {
            throw std::invalid_argument(std::string(1, which) + " is '" + value + "' at " + point);
        }
        if (value == '0') zeros.insert(point);
    }

    // monotone, then minimal
    std::vector<std::string> minimal;
    for (const auto& point : zeros) {
        bool lowest = true;
        for (std::size_t i = 0; i < point.size(); ++i) {
            std::string neighbour = point;
            neighbour[i] = point[i] == '0' ? '1' : '0';
            const bool neighbour_zero = zeros.count(neighbour) != 0;
            if (point[i] == '0' && !neighbour_zero) {
                throw std::invalid_argument(std::string(1, which) + " pull-down is not monotone: true at " + point +
                                            ", false at " + neighbour);
            }
            if (point[i] == '1' && neighbour_zero) lowest = false;
        }
        if (lowest) minimal.push_back(point);
    }

    std::stable_sort(minimal.begin(), minimal.end(), [](const std::string& first, const std::string& second) {
        return std::count(first.begin(), first.end(), '1') < std::count(second.begin(), second.end(), '1');
    });
    return minimal;
}

std::string sum_of_products(const std::vector<std::string>& inputs, const std::vector<std::string>& points) {
    if (points.empty()) return "0";

    std::string text;
    for (const auto& point : points) {
        if (point.size() != inputs.size() || !is_bits(point)) {
            throw std::invalid_argument("point '" + point + "' does not fit " + std::to_string(inputs.size()) +
                                        " inputs");
        }
        std::string product;
        for (std::size_t i = 0; i < point.size(); ++i) {
            if (point[i] != '1') continue;
            if (!product.empty()) product += '.';
            product += inputs[i];
        }
        if (!text.empty()) text += " + ";
        text += product.empty() ? "1" : product;
    }
    return text;
}

// -----------------------------------------------------------------------------
// Checker
// -----------------------------------------------------------------------------
std::vector<Finding> check(const Table& table, const Function& z) {
    require_pairs(table.inputs);
    if (!z) throw std::invalid_argument("no function to check against");

    std::vector<Finding> findings;
    for (const auto& point : all_points(table.inputs.size())) {
        const auto row = table.rows.find(point);
        if (row == table.rows.end()) {
            findings.push_back({point, "missing from the table"});
            continue;
        }

        const Outputs& got = row->second;
        const std::string pair = pair_text(got);
        const auto readable = [](char c) { return c == '0' || c == '1' || c == 'x'; };
        if (!readable(got.y) || !readable(got.z)) {
            findings.push_back({point, "Y Z = " + pair + " is not made of 0, 1 and x"});
            continue;
        }
        if (got.y == 'x' || got.z == 'x') {
            findings.push_back({point, "off rail: Y Z = " + pair});
            continue;
        }

        switch (classify(point)) {
            case PointClass::correct: {
                const bool value = z(true_literals(point));
                const Outputs expected{value ? '0' : '1', value ? '1' : '0'};
                if (got.y == got.z) {
                    findings.push_back({point, "not complementary: Y Z = " + pair + ", expected " +
                                                   pair_text(expected)});
                } else if (got != expected) {
                    findings.push_back({point, "wrong: Y Z = " + pair + ", expected " + pair_text(expected)});
                }
                break;
            }
            case PointClass::gravity_zero:
                if (got != Outputs{'1', '1'}) {
                    findings.push_back({point, "gravity point gives Y Z = " + pair + ", expected 11"});
                }
                break;
            case PointClass::gravity_one:
                if (got != Outputs{'0', '0'}) {
                    findings.push_back({point, "gravity point gives Y Z = " + pair + ", expected 00"});
                }
                break;
            case PointClass::faulty:
                if (got.y != got.z) {
                    findings.push_back({point, "complementary pair at a faulty point: Y Z = " + pair});
                }
                break;
        }
    }

    for (const auto& [point, outputs] : table.rows) {
        if (point.size() != table.inputs.size() || !is_bits(point)) {
            findings.push_back({point, "not a point of " + std::to_string(table.inputs.size()) + " inputs"});
        }
    }
    return findings;
}

// -----------------------------------------------------------------------------
// Expressions
// -----------------------------------------------------------------------------
PointFunction read_expression(const std::string& text, const std::vector<std::string>& inputs) {
    require_names(inputs);
    auto root = std::make_shared<const Node>(Parser(text, inputs).parse());
    const std::size_t size = inputs.size();

    return [root, size, text](const std::string& point) {
        if (point.size() != size || !is_bits(point)) {
            throw std::invalid_argument("expression \"" + text + "\" cannot take point '" + point + "'");
        }
        return (*root)(point);
    };
}

// -----------------------------------------------------------------------------
// Switch level
// -----------------------------------------------------------------------------
std::map<std::string, char> evaluate(const spice::Subcircuit& cell, const std::map<std::string, bool>& inputs) {
    const std::string where = cell.source + ": " + cell.name;
    for (const char* supply : {"VDD", "VSS"}) {
        if (!cell.is_port(supply)) throw std::invalid_argument(where + " has no " + supply + " port");
    }
    for (const auto& [name, value] : inputs) {
        if (!cell.is_port(name)) throw std::invalid_argument(where + " has no port " + name);
        if (name == "VDD" || name == "VSS") throw std::invalid_argument(where + ": " + name + " cannot be driven");
    }

    // net numbering
    std::vector<std::string> names;
    std::map<std::string, std::size_t> index;
    const auto add = [&](const std::string& net) {
        if (index.emplace(net, names.size()).second) names.push_back(net);
    };
    for (const auto& port : cell.ports) add(port);
    for (const auto& device : cell.devices) {
        add(device.drain);
        add(device.gate);
        add(device.source);
    }

    // driven nets
    std::vector<char> values(names.size(), 'x');
    std::vector<bool> driven(names.size(), false);
    const auto drive = [&](const std::string& net, char value) {
        values[index.at(net)] = value;
        driven[index.at(net)] = true;
    };
    drive("VDD", '1');
    drive("VSS", '0');
    for (const auto& [name, value] : inputs) drive(name, value ? '1' : '0');

    // relaxation
    const std::size_t passes = cell.devices.size() + 2;
    for (std::size_t pass = 0; pass < passes; ++pass) {
        // Driven nets are never merged into a group. A path through a rail
        // would otherwise let a fight in one stage spoil every other stage.
        Groups groups(names.size());
        std::vector<std::pair<std::size_t, char>> taps;
        for (const auto& device : cell.devices) {
            const char gate = values[index.at(device.gate)];
            const bool on = device.channel == spice::Channel::n ? gate == '1' : gate == '0';
            if (!on) continue;

            const std::size_t drain = index.at(device.drain);
            const std::size_t source = index.at(device.source);
            if (!driven[drain] && !driven[source]) {
                groups.join(drain, source);
            } else if (!driven[drain]) {
                taps.emplace_back(drain, values[source]);
            } else if (!driven[source]) {
                taps.emplace_back(source, values[drain]);
            }
        }

        std::vector<bool> reaches_one(names.size(), false);
        std::vector<bool> reaches_zero(names.size(), false);
        for (const auto& [net, value] : taps) (value == '1' ? reaches_one : reaches_zero)[groups.root(net)] = true;

        std::vector<char> next = values;
        for (std::size_t net = 0; net < names.size(); ++net) {
            if (driven[net]) continue;
            const std::size_t root = groups.root(net);
            next[net] = reaches_one[root] == reaches_zero[root] ? 'x' : (reaches_one[root] ? '1' : '0');
        }

        if (next == values) {
            std::map<std::string, char> result;
            for (std::size_t net = 0; net < names.size(); ++net) result[names[net]] = values[net];
            return result;
        }
        values = std::move(next);
    }
    throw std::invalid_argument(where + " has not settled after " + std::to_string(passes) + " passes");
}

Table switch_table(const spice::Subcircuit& cell, const std::vector<std::string>& inputs) {
    require_pairs(inputs);
    for (const char* output : {"Y", "Z"}) {
        if (!cell.is_port(output)) {
            throw std::invalid_argument(cell.source + ": " + cell.name + " has no " + output + " port");
        }
    }

    Table table{inputs, {}};
    for (const auto& point : all_points(inputs.size())) {
        std::map<std::string, bool> drive;
        for (std::size_t i = 0; i < inputs.size(); ++i) drive[inputs[i]] = point[i] == '1';
        const auto nets = evaluate(cell, drive);
        table.rows[point] = {nets.at("Y"), nets.at("Z")};
    }
    return table;
}

}  // namespace zurad::logic
