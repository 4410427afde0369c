// measure_error: the one exception of the measurement code. Every reader and figure
// throws it on bad input; the commands turn it into a message on stderr and exit status 2.
#pragma once
#include <stdexcept>
#include <cstdio>
#include <string>

struct MeasureError : std::runtime_error {
    explicit MeasureError(const std::string& what) : std::runtime_error(what) {}
};

// A number for a message, in %g form (std::to_string prints 1e-9 s as 0.000000).
inline std::string num(double v) {
    char buf[32];
    std::snprintf(buf, sizeof buf, "%.6g", v);
    return buf;
}
