// =============================================================================
// main.cpp : unit test runner
// =============================================================================
#include <iostream>

#include "check.hpp"

namespace zurad::test {

std::vector<Case>& registry() {
    static std::vector<Case> cases;
    return cases;
}

}  // namespace zurad::test

int main() {
    int passed = 0;
    int failed = 0;
    for (const auto& test : zurad::test::registry()) {
        try {
            test.body();
            ++passed;
        } catch (const std::exception& error) {
            ++failed;
            std::cout << "FAIL " << test.name << ": " << error.what() << "\n";
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 && passed > 0 ? 0 : 1;
}
