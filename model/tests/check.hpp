// check: the tests' small harness. A case is a named function; CHECK records a failed
// condition with its line and lets the case go on.
#pragma once
#include <cmath>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

struct Case {
    std::string name;
    std::function<void()> body;
};

std::vector<Case>& registry();
struct Register {
    Register(const std::string& name, std::function<void()> body) { registry().push_back({name, body}); }
};
#define CASE_CAT2(a, b) a##b
#define CASE_CAT(a, b) CASE_CAT2(a, b)
#define TEST_CASE(name) \
    static void name(); \
    static Register CASE_CAT(reg_, name)(#name, name); \
    static void name()

// Failures of the running case.
std::vector<std::string>& failures();
void fail(const std::string& what, const char* file, int line);

// Where the tests write their inputs, and the project's small input files.
const std::string& work_dir();
const std::string& cases_dir();

#define CHECK(cond) \
    do { if (!(cond)) fail("CHECK(" #cond ")", __FILE__, __LINE__); } while (0)
#define CHECK_NEAR(a, b, tol) \
    do { \
        const double check_a_ = (a), check_b_ = (b); \
        if (!(std::fabs(check_a_ - check_b_) <= (tol))) { \
            std::ostringstream check_s_; \
            check_s_ << #a << " = " << check_a_ << ", expected " << check_b_ << " +/- " << (tol); \
            fail(check_s_.str(), __FILE__, __LINE__); \
        } \
    } while (0)
// The expression throws MeasureError.
#define CHECK_THROWS(expr) \
    do { \
        bool thrown_ = false; \
        try { (void)(expr); } catch (const MeasureError&) { thrown_ = true; } \
        if (!thrown_) fail("expected MeasureError from " #expr, __FILE__, __LINE__); \
    } while (0)
