// =============================================================================
// function.hpp : Liberty function expressions
// =============================================================================
#pragma once

#include <map>
#include <memory>
#include <set>
#include <string>

namespace zurad::characteriser {

// ! and ' negate, & * and a space are AND, | and + are OR, ^ is XOR.
class Function {
public:
    // Throws std::invalid_argument on text it cannot read.
    explicit Function(const std::string& text);

    // Throws std::invalid_argument when a pin of the expression has no level.
    bool operator()(const std::map<std::string, bool>& levels) const;

    const std::string& text() const { return text_; }
    const std::set<std::string>& pins() const { return pins_; }

    struct Node;

private:
    std::string text_;
    std::set<std::string> pins_;
    std::shared_ptr<const Node> root_;
};

}  // namespace zurad::characteriser
