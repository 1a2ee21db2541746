// =============================================================================
// function.cpp : reader and evaluator of Liberty functions
// =============================================================================
#include "char/function.hpp"

#include <cctype>
#include <stdexcept>
#include <vector>

namespace zurad::characteriser {

struct Function::Node {
    char op = 0;  // 'p' pin, '0' or '1' constant, '!' '&' '|' '^'
    std::string pin;
    std::vector<std::shared_ptr<const Node>> operands;
};

namespace {

using NodePtr = std::shared_ptr<const Function::Node>;

class Reader {
public:
    Reader(const std::string& text, std::set<std::string>& pins) : text_(text), pins_(pins) {}

    NodePtr whole() {
        NodePtr node = either();
        skip();
        if (at_ < text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
        return node;
    }

private:
    [[noreturn]] void fail(const std::string& message) const {
        throw std::invalid_argument("function \"" + text_ + "\": " + message + " at " + std::to_string(at_));
    }

    void skip() {
        while (at_ < text_.size() && text_[at_] == ' ') ++at_;
    }

    static NodePtr make(char op, std::vector<NodePtr> operands) {
        auto node = std::make_shared<Function::Node>();
        node->op = op;
        node->operands = std::move(operands);
        return node;
    }

    NodePtr either() {
        std::vector<NodePtr> terms{exclusive()};
        for (skip(); at_ < text_.size() && (text_[at_] == '|' || text_[at_] == '+'); skip()) {
            ++at_;
            terms.push_back(exclusive());
        }
        return terms.size() == 1 ? terms.front() : make('|', terms);
    }

    NodePtr exclusive() {
        std::vector<NodePtr> terms{product()};
        for (skip(); at_ < text_.size() && text_[at_] == '^'; skip()) {
            ++at_;
            terms.push_back(product());
        }
        return terms.size() == 1 ? terms.front() : make('^', terms);
    }

    // a space between two factors is an AND too
    NodePtr product() {
        std::vector<NodePtr> factors{factor()};
        for (;;) {
            const std::size_t before = at_;
            skip();
            if (at_ >= text_.size()) break;
            const char next = text_[at_];
            if (next == '&' || next == '*') {
                ++at_;
                factors.push_back(factor());
            } else if (at_ > before && (next == '!' || next == '(' || std::isalnum(static_cast<unsigned char>(next)) || next == '_')) {
                factors.push_back(factor());
            } else {
                break;
            }
        }
        return factors.size() == 1 ? factors.front() : make('&', factors);
    }

    NodePtr factor() {
        skip();
        if (at_ >= text_.size()) fail("an operand is missing");
        NodePtr node;
        const char next = text_[at_];
        if (next == '!') {
            ++at_;
            std::vector<NodePtr> operand{factor()};
            node = make('!', operand);
        } else if (next == '(') {
            ++at_;
            node = either();
            skip();
            if (at_ >= text_.size() || text_[at_] != ')') fail("')' is missing");
            ++at_;
        } else if (next == '0' || next == '1') {
            ++at_;
            node = make(next, {});
        } else if (std::isalpha(static_cast<unsigned char>(next)) || next == '_') {
            const std::size_t start = at_;
            while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
            auto pin = std::make_shared<Function::Node>();
            pin->op = 'p';
            pin->pin = text_.substr(start, at_ - start);
            pins_.insert(pin->pin);
            node = pin;
        } else {
            fail("unexpected '" + std::string(1, next) + "'");
        }
        while (at_ < text_.size() && text_[at_] == '\'') {
            ++at_;
            std::vector<NodePtr> operand{node};
            node = make('!', operand);
        }
        return node;
    }

    const std::string& text_;
    std::set<std::string>& pins_;
    std::size_t at_ = 0;
};

bool value(const Function::Node& node, const std::map<std::string, bool>& levels) {
    switch (node.op) {
    case 'p': {
        const auto found = levels.find(node.pin);
        if (found == levels.end()) throw std::invalid_argument("pin " + node.pin + " has no level");
        return found->second;
    }
    case '0': return false;
    case '1': return true;
    case '!': return !value(*node.operands.front(), levels);
    case '&':
        for (const auto& operand : node.operands) {
            if (!value(*operand, levels)) return false;
        }
        return true;
    case '|':
        for (const auto& operand : node.operands) {
            if (value(*operand, levels)) return true;
        }
        return false;
    default: {
        bool result = false;
        for (const auto& operand : node.operands) result ^= value(*operand, levels);
        return result;
    }
    }
}

}  // namespace

Function::Function(const std::string& text) : text_(text) {
    root_ = Reader(text_, pins_).whole();
}

bool Function::operator()(const std::map<std::string, bool>& levels) const {
    return value(*root_, levels);
}

}  // namespace zurad::characteriser
