// =============================================================================
// check.hpp : minimal unit test registry
// =============================================================================
#pragma once

#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace zurad::test {

struct Case {
    std::string name;
    std::function<void()> body;
};

std::vector<Case>& registry();

struct Register {
    Register(const char* name, std::function<void()> body) { registry().push_back({name, std::move(body)}); }
};

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

}  // namespace zurad::test

#define ZT_JOIN2(a, b) a##b
#define ZT_JOIN(a, b) ZT_JOIN2(a, b)
#define TEST_CASE(name)                                                                      \
    static void ZT_JOIN(test_body_, __LINE__)();                                             \
    static ::zurad::test::Register ZT_JOIN(test_reg_, __LINE__)(name, ZT_JOIN(test_body_, __LINE__)); \
    static void ZT_JOIN(test_body_, __LINE__)()

#define CHECK(condition)                                                                     \
    do {                                                                                     \
        if (!(condition)) {                                                                  \
            std::ostringstream message;                                                      \
            message << __FILE__ << ":" << __LINE__ << ": CHECK(" #condition ") failed";      \
            throw ::zurad::test::Failure(message.str());                                     \
        }                                                                                    \
    } while (0)

#define CHECK_EQ(actual, expected)                                                           \
    do {                                                                                     \
        const auto& zt_actual = (actual);                                                    \
        const auto& zt_expected = (expected);                                                \
        if (!(zt_actual == zt_expected)) {                                                   \
            std::ostringstream message;                                                      \
            message << __FILE__ << ":" << __LINE__ << ": " #actual " is " << zt_actual       \
                    << ", expected " << zt_expected;                                         \
            throw ::zurad::test::Failure(message.str());                                     \
        }                                                                                    \
    } while (0)

#define CHECK_NEAR(actual, expected, tolerance)                                              \
    do {                                                                                     \
        const double zt_actual = (actual);                                                   \
        const double zt_expected = (expected);                                               \
        if (!(zt_actual - zt_expected <= (tolerance) && zt_expected - zt_actual <= (tolerance))) { \
            std::ostringstream message;                                                      \
            message.precision(12);                                                           \
            message << __FILE__ << ":" << __LINE__ << ": " #actual " is " << zt_actual       \
                    << ", expected " << zt_expected << " within " << (tolerance);            \
            throw ::zurad::test::Failure(message.str());                                     \
        }                                                                                    \
    } while (0)

#define CHECK_THROWS(expression)                                                             \
    do {                                                                                     \
        bool zt_thrown = false;                                                              \
        try {                                                                                \
            (void)(expression);                                                              \
        } catch (const std::exception&) {                                                    \
            zt_thrown = true;                                                                \
        }                                                                                    \
        if (!zt_thrown) {                                                                    \
            throw ::zurad::test::Failure(std::string(__FILE__) + ":" + std::to_string(__LINE__) + \
                                         ": " #expression " did not throw");                 \
        }                                                                                    \
    } while (0)

#define CHECK_THROWS_WITH(expression, text)                                                  \
    do {                                                                                     \
        std::string zt_message;                                                              \
        bool zt_thrown = false;                                                              \
        try {                                                                                \
            (void)(expression);                                                              \
        } catch (const std::exception& zt_error) {                                           \
            zt_thrown = true;                                                                \
            zt_message = zt_error.what();                                                    \
        }                                                                                    \
        if (!zt_thrown || zt_message.find(text) == std::string::npos) {                      \
            throw ::zurad::test::Failure(std::string(__FILE__) + ":" + std::to_string(__LINE__) + \
                                         ": " #expression " did not throw '" + (text) +       \
                                         "', it gave '" + zt_message + "'");                 \
        }                                                                                    \
    } while (0)
