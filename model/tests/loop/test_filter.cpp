// Filter: the half circuit's closed form against its Laplace inverse, written out apart
// from the model's: a current step I into R, C1, C2h from rest (C = C1 + C2h,
// tau3 = R C1 C2h / C):
//   V2(s) = I Z(s) / s  ->  v2(t) = I t / C + I R (C1 / C)^2 (1 - exp(-t / tau3))
//   V1(s) = V2(s) / (1 + s R C1)  ->  v1(t) = I t / C - I tau3 / C (1 - exp(-t / tau3))
#include "../check.hpp"
#include "loop/filter.hpp"
#include "measure_error.hpp"

#include <cmath>

namespace {

const double I = 22.4e-6, R = 38e3, C1 = 18e-12, C2h = 0.6e-12;

double v2_step(double t, double r, double c1, double c2) {
    const double C = c1 + c2, tau3 = r * c1 * c2 / C;
    return I * t / C + I * r * (c1 / C) * (c1 / C) * (1 - std::exp(-t / tau3));
}
double v1_step(double t, double r, double c1, double c2) {
    const double C = c1 + c2, tau3 = r * c1 * c2 / C;
    return I * t / C - I * tau3 / C * (1 - std::exp(-t / tau3));
}

}  // namespace

TEST_CASE(filter_current_step_closed_form) {
    for (double t : {1e-9, 4e-9, 21.9e-9, 100e-9, 1e-6}) {
        HalfFilter f(R, C1, C2h, 10);   // ends far away
        f.advance(I, t);
        CHECK_NEAR(f.v2(), v2_step(t, R, C1, C2h), 1e-9 * std::fabs(v2_step(t, R, C1, C2h)));
        CHECK_NEAR(f.v1(), v1_step(t, R, C1, C2h), 1e-9 * std::fabs(v1_step(t, R, C1, C2h)) + 1e-18);
        CHECK_NEAR(f.vd(), 2 * f.v2(), 0);
        // the wave over the interval is the same curve
        HalfFilter g(R, C1, C2h, 10);
        CHECK_NEAR(g.wave(I).at(t), v2_step(t, R, C1, C2h), 1e-9 * std::fabs(v2_step(t, R, C1, C2h)));
    }
    // the tolerance above sees a swapped C1 / C2h (at 4 ns and at 1 us) and a factor of 2
    // in R (at 1 us): each moves v2 by more than 10 %
    for (double t : {4e-9, 1e-6}) {
        const double v = v2_step(t, R, C1, C2h);
        CHECK(std::fabs(v2_step(t, R, C2h, C1) - v) > 0.1 * v);
    }
    CHECK(std::fabs(v2_step(1e-6, 2 * R, C1, C2h) - v2_step(1e-6, R, C1, C2h)) > 0.1 * v2_step(1e-6, R, C1, C2h));
    // 4 ns in (0.2 tau3) the charge is still nearly all on C2h: the line far above C1
    HalfFilter f(R, C1, C2h, 10);
    f.advance(I, 4e-9);
    CHECK(f.v2() > 10 * f.v1());
}

TEST_CASE(filter_intervals_compose) {
    HalfFilter one(R, C1, C2h, 10), many(R, C1, C2h, 10);
    one.set(0.05, -0.02);
    many.set(0.05, -0.02);
    one.advance(-I, 37e-9);
    for (double h : {1e-9, 0.3e-9, 10e-9, 25.7e-9}) many.advance(-I, h);
    CHECK_NEAR(many.v1(), one.v1(), 1e-12);
    CHECK_NEAR(many.v2(), one.v2(), 1e-12);
}

// No current: the line and C1 share their charge with tau3, the total kept.
TEST_CASE(filter_relaxes_to_shared_charge) {
    const double C = C1 + C2h, tau3 = R * C1 * C2h / C;
    HalfFilter f(R, C1, C2h, 10);
    f.set(0, 0.1);
    f.advance(0, tau3);
    const double v_end = C2h * 0.1 / C;
    CHECK_NEAR(f.v2() - f.v1(), 0.1 * std::exp(-1.0), 1e-12);
    CHECK_NEAR(C1 * f.v1() + C2h * f.v2(), C2h * 0.1, 1e-24);
    f.advance(0, 40 * tau3);
    CHECK_NEAR(f.v2(), v_end, 1e-12);
    CHECK_NEAR(f.v1(), v_end, 1e-12);
}

// Preset holds the line at vcmc: C1 discharges through R alone.
TEST_CASE(filter_preset_holds_line) {
    HalfFilter f(R, C1, C2h, 10);
    f.set(0.2, 0.25);
    f.set_preset(true);
    CHECK(f.v2() == 0);
    f.advance(I, R * C1);
    CHECK(f.v2() == 0);
    CHECK_NEAR(f.v1(), 0.2 * std::exp(-1.0), 1e-12);
    f.set_preset(false);
    CHECK(f.hold() == HalfFilter::Hold::none);
}

// The line reaches its compliance end, stays there while the pump pushes out, and leaves it
// when the pump stops.
TEST_CASE(filter_clamps_at_end) {
    const double vmax = 0.35;
    HalfFilter f(R, C1, C2h, vmax);
    const double h = 1e-6;
    const double t_end = f.time_to_end(I, h);
    CHECK(t_end > 0 && t_end < h);
    CHECK_NEAR(v2_step(t_end, R, C1, C2h), vmax, 1e-9);
    CHECK(v2_step(0.999 * t_end, R, C1, C2h) < vmax);
    CHECK(f.time_to_end(0, h) < 0);    // no current: no end
    f.advance(I, t_end);
    f.hold_at_end(HalfFilter::Hold::high);
    const double v1_0 = f.v1();
    f.settle_hold(I);
    CHECK(f.hold() == HalfFilter::Hold::high);
    f.advance(I, R * C1);
    CHECK(f.v2() == vmax);
    CHECK_NEAR(f.v1(), vmax + (v1_0 - vmax) * std::exp(-1.0), 1e-12);
    CHECK(f.time_to_end(I, h) < 0);    // held: no event
    f.settle_hold(0);                   // pump off: free, and the line falls towards C1
    CHECK(f.hold() == HalfFilter::Hold::none);
    f.advance(0, 1e-9);
    CHECK(f.v2() < vmax);
    // the low end the same way
    HalfFilter g(R, C1, C2h, vmax);
    const double t_low = g.time_to_end(-I, h);
    CHECK_NEAR(t_low, t_end, 1e-15);
}

// The line wave's integral against a fine trapezoid sum.
TEST_CASE(filter_wave_integral) {
    HalfFilter f(R, C1, C2h, 10);
    f.set(-0.01, 0.03);
    const LineWave w = f.wave(-I);
    const double t0 = 0.5e-9, t1 = 60e-9;
    const int n = 200000;
    double sum = 0;
    for (int k = 0; k < n; ++k) {
        const double a = t0 + (t1 - t0) * k / n, b = t0 + (t1 - t0) * (k + 1) / n;
        sum += 0.5 * (w.at(a) + w.at(b)) * (b - a);
    }
    CHECK_NEAR(w.integral(t0, t1), sum, 1e-9 * std::fabs(sum));
    // a turn: a line left above C1 falls towards it while a small current lifts the whole
    // charge, so its slope crosses zero once
    HalfFilter g(R, C1, C2h, 10);
    g.set(0, 0.05);
    const LineWave u = g.wave(1e-6);
    const double tt = u.turn();
    CHECK(tt > 0);
    CHECK_NEAR(u.slope(tt), 0, 1e-3);
}

TEST_CASE(filter_rejects_bad_values) {
    CHECK_THROWS(HalfFilter(0, C1, C2h, 0.35));
    CHECK_THROWS(HalfFilter(R, -C1, C2h, 0.35));
    CHECK_THROWS(HalfFilter(R, C1, 0, 0.35));
}
