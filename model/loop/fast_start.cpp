// fast_start: the slow real pole of the linearised loop and the preset that cancels it.
#include "loop/fast_start.hpp"
#include "measure_error.hpp"

#include <cmath>

namespace {

// det(s I - A) = s^3 + c2 s^2 + c1 s + c0 for the state (e, v1, v2) of fast_start.hpp:
// with g = 2 Kv / f0, q = Icp fref / C2h, w1 = 1/(R C1), w2 = 1/(R C2h),
//   c2 = w1 + w2,  c1 = g q,  c0 = g q w1.
struct Cubic {
    double c2, c1, c0;
    double at(double s) const { return ((s + c2) * s + c1) * s + c0; }
};

}  // namespace

SlowMode slow_mode(const LoopParams& p, double kv) {
    check_params(p);
    if (!(kv > 0)) throw MeasureError("fast start: Kv must be > 0 (got " + num(kv) + " Hz/V)");
    const double f0 = p.N * p.fref;
    const double g = 2 * kv / f0, q = p.Icp * p.fref / p.C2h;
    const double w1 = 1 / (p.R * p.C1), w2 = 1 / (p.R * p.C2h);
    const Cubic c{w1 + w2, g * q, g * q * w1};
    // c0 > 0 and the cubic rises from -inf: a negative real root exists. The one of least
    // magnitude: step out from 0 by factors of 1.1 to the first change of sign, then bisect.
    double hi = 0, lo = -1;
    while (c.at(lo) > 0) {
        hi = lo;
        lo *= 1.1;
        if (lo < -1e15) throw MeasureError("fast start: no real pole within 1e15 1/s");
    }
    for (int k = 0; k < 200 && hi - lo > 1e-12 * std::fabs(lo); ++k) {
        const double m = 0.5 * (lo + hi);
        (c.at(m) > 0 ? hi : lo) = m;
    }
    const double s = 0.5 * (lo + hi);
    const double b = s * p.C2h / (p.Icp * p.fref);
    const double den = p.R * p.C2h * (w1 + s);
    if (!(std::fabs(den) > 0)) throw MeasureError("fast start: the slow pole sits on the zero; the preset cannot cancel it");
    const double a = b / den;
    if (!(std::fabs(a + b) > 0)) throw MeasureError("fast start: the preset does not reach the slow mode");
    return {s, -1 / (a + b)};
}
