// filter: closed-form solution of the half circuit between events.
#include "loop/filter.hpp"
#include "measure_error.hpp"

#include <cmath>

namespace {
const double kAtEnd = 1e-12;   // V: a line this near an end is at it
}  // namespace

double LineWave::at(double t) const { return a + b * t + c * std::exp(-t / tau); }
double LineWave::slope(double t) const { return b - c / tau * std::exp(-t / tau); }
double LineWave::integral(double t0, double t1) const {
    return a * (t1 - t0) + 0.5 * b * (t1 * t1 - t0 * t0) + c * tau * (std::exp(-t0 / tau) - std::exp(-t1 / tau));
}
double LineWave::turn() const {
    // b = (c / tau) exp(-t / tau) has a root t > 0 when 0 < b tau / c < 1
    if (b == 0 || c == 0) return -1;
    const double r = b * tau / c;
    return (r > 0 && r < 1) ? -tau * std::log(r) : -1;
}

HalfFilter::HalfFilter(double R_, double C1_, double C2h_, double vmax)
    : R(R_), C1(C1_), C2h(C2h_), vmax_(vmax) {
    if (!(R > 0 && C1 > 0 && C2h > 0 && vmax > 0)) throw MeasureError("filter: R, C1, C2h and vmax must be > 0");
}

void HalfFilter::set(double v1, double v2) {
    v1_ = v1;
    v2_ = v2;
    hold_ = Hold::none;
}

double HalfFilter::held_v() const {
    switch (hold_) {
        case Hold::high: return vmax_;
        case Hold::low: return -vmax_;
        default: return 0;
    }
}

void HalfFilter::set_preset(bool on) {
    if (on) {
        hold_ = Hold::preset;
        v2_ = 0;
    } else if (hold_ == Hold::preset) {
        hold_ = Hold::none;
    }
}

void HalfFilter::settle_hold(double i) {
    // held at an end while the pump delivers at least the branch current (V - v1)/R outwards
    if (hold_ == Hold::high && i < (vmax_ - v1_) / R) hold_ = Hold::none;
    if (hold_ == Hold::low && i > (-vmax_ - v1_) / R) hold_ = Hold::none;
}

LineWave HalfFilter::wave(double i) const {
    LineWave w;
    if (hold_ != Hold::none) {
        w.a = held_v();
        return w;
    }
    const double C = C1 + C2h, tau3 = R * C1 * C2h / C;
    const double u0 = v2_ - v1_, u_inf = i * R * C1 / C, Q0 = C1 * v1_ + C2h * v2_;
    w.a = Q0 / C + u_inf * C1 / C;
    w.b = i / C;
    w.c = (u0 - u_inf) * C1 / C;
    w.tau = tau3;
    return w;
}

double HalfFilter::time_to_end(double i, double h) const {
    if (hold_ != Hold::none) return -1;
    const LineWave w = wave(i);
    // v2 has at most one turn: search each monotone part for the first crossing of an end
    double cut[3] = {0, h, h};
    int parts = 1;
    const double tt = w.turn();
    if (tt > 0 && tt < h) { cut[1] = tt; parts = 2; }
    for (int p = 0; p < parts; ++p) {
        const double ta = cut[p], tb = cut[p + 1];
        const double va = w.at(ta), vb = w.at(tb);
        for (double end : {vmax_, -vmax_}) {
            const double out_a = (end > 0) ? va - end : end - va;   // > 0: beyond the end
            const double out_b = (end > 0) ? vb - end : end - vb;
            if (!(out_b > 0)) continue;
            if (out_a >= -kAtEnd) return ta;   // at the end (within rounding) and moving out
            double lo = ta, hi = tb;   // v2 - end changes sign once on [lo, hi]
            for (int k = 0; k < 200 && hi - lo > 1e-18; ++k) {
                const double mid = 0.5 * (lo + hi);
                ((w.at(mid) - end) * (va - end) > 0 ? lo : hi) = mid;
            }
            return hi;
        }
    }
    return -1;
}

void HalfFilter::advance(double i, double h) {
    if (hold_ != Hold::none) {
        const double V = held_v();
        v1_ = V + (v1_ - V) * std::exp(-h / (R * C1));
        v2_ = V;
        return;
    }
    const double C = C1 + C2h, tau3 = R * C1 * C2h / C;
    const double u0 = v2_ - v1_, u_inf = i * R * C1 / C;
    const double u = u_inf + (u0 - u_inf) * std::exp(-h / tau3);
    const double Q = C1 * v1_ + C2h * v2_ + i * h;
    v1_ = (Q - C2h * u) / C;
    v2_ = v1_ + u;
}

void HalfFilter::hold_at_end(Hold end) {
    hold_ = end;
    v2_ = held_v();
}
