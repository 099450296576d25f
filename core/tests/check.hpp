// Tiny test harness
#pragma once

#include <iostream>
#include <string>

namespace test {
inline int failures = 0;
inline int passes = 0;
}  // namespace test

#define EXPECT(condition, what)                                                         \
    do {                                                                               \
        if (condition) {                                                               \
            ++test::passes;                                                            \
        } else {                                                                       \
            ++test::failures;                                                          \
            std::cerr << __FILE__ << ":" << __LINE__ << ": FAIL " << (what) << "\n";   \
        }                                                                              \
    } while (0)

// Expect the call to throw an Error whose text contains the given words
#define EXPECT_ERROR(call, words)                                                               \
    do {                                                                                        \
        std::string text_;                                                                      \
        try {                                                                                   \
            call;                                                                               \
        } catch (const std::exception& error_) {                                                \
            text_ = error_.what();                                                              \
        }                                                                                       \
        EXPECT(!text_.empty() && text_.find(words) != std::string::npos,                        \
               std::string("expected an error with '") + (words) + "', got '" + text_ + "'");  \
    } while (0)

inline int finish(const char* name) {
    std::cout << name << ": " << test::passes << " passed, " << test::failures << " failed\n";
    return test::failures ? 1 : 0;
}
