// response: the lock point, the half-band window, and the loop's figures at each.
#include "loop/response.hpp"
#include "measure_error.hpp"

#include <algorithm>
#include <cmath>

namespace {

struct Reach {
    double lo, hi;   // V, the part of the curve the pump reaches
};

Reach reach_of(const TuningCurve& c, double vdmax) {
    return {std::max(c.vd.front(), -vdmax), std::min(c.vd.back(), vdmax)};
}

// The vd nearest v0 at which the curve runs at f; else the reach end whose f is nearer f.
double nearest_vd(const TuningCurve& c, double vdmax, double f, double v0) {
    const Reach r = reach_of(c, vdmax);
    const auto v = vd_crossings(c, f, vdmax);
    if (!v.empty())
        return *std::min_element(v.begin(), v.end(),
                                 [&](double a, double b) { return std::fabs(a - v0) < std::fabs(b - v0); });
    return std::fabs(c.at(r.lo) - f) < std::fabs(c.at(r.hi) - f) ? r.lo : r.hi;
}

ResponsePoint point(const LoopParams& p, const TuningCurve& c, double vd) {
    const double kv = c.slope(vd);
    if (!(kv > 0))
        throw MeasureError("Kv = " + num(kv) + " Hz/V at vd = " + num(vd) + " V: the loop needs df/dvd > 0");
    return {vd, kv, loop_figures(loop_at(p, kv))};
}

}  // namespace

Loop loop_at(const LoopParams& p, double kv) { return Loop{p.Icp, kv, p.N, 2, {p.R, p.C1, p.C2h}}; }

int worst_bandwidth(const double bw[3], double bw_min, double bw_max) {
    int worst = 0;
    double least = 0;
    for (int k = 0; k < 3; ++k) {
        const double margin = std::min(bw[k] - bw_min, bw_max - bw[k]);
        if (k == 0 || margin < least) { least = margin; worst = k; }
    }
    return worst;
}

int worst_peaking(const double peaking[3]) {
    int worst = 0;
    for (int k = 1; k < 3; ++k)
        if (peaking[k] > peaking[worst]) worst = k;
    return worst;
}

double ResponseFigures::bw() const {
    return (bw_worst < 0 ? lo : bw_worst > 0 ? hi : lock).fig.bw;
}
double ResponseFigures::peaking() const {
    return (peaking_worst < 0 ? lo : peaking_worst > 0 ? hi : lock).fig.peaking;
}

ResponseFigures response_figures(const LoopParams& p, const Tuning& t, double bw_min, double bw_max) {
    check_params(p);
    if (!(bw_max > bw_min)) throw MeasureError("the bandwidth window is empty");
    const double target = p.N * p.fref;
    ResponseFigures r{};

    // lock point: the band reaching the target with the smallest |vd|
    const TableLock lock = table_lock(t, target, p.vdmax);
    r.lock_band = lock.band;
    const TuningCurve& c = t.curve(r.lock_band);

    // the band steps to the neighbours, at vd = 0 (where the search counts, lines preset)
    auto f0 = [&](int b) { const auto& k = t.curve(b); return k.at(std::min(std::max(0.0, k.vd.front()), k.vd.back())); };
    const bool below = t.band.count(r.lock_band + 1) > 0, above = t.band.count(r.lock_band - 1) > 0;
    if (!below && !above)
        throw MeasureError("the tuning table needs a band beside the lock band " + std::to_string(r.lock_band) +
                           " for the band step");
    const double dn = below ? f0(r.lock_band) - f0(r.lock_band + 1) : 0;
    const double up = above ? f0(r.lock_band - 1) - f0(r.lock_band) : 0;
    r.step_dn = below ? dn : up;
    r.step_up = above ? up : dn;
    if (!(r.step_dn > 0 && r.step_up > 0))
        throw MeasureError("band steps around the lock band are not positive (more code must be lower f)");

    // the window: the search keeps the band whose vd = 0 frequency is nearest the target,
    // so the lock point lies where the band runs within half a step of its own f_b(0)
    const double fc = f0(r.lock_band);
    r.lock = point(p, c, lock.vd);
    r.lo = point(p, c, nearest_vd(c, p.vdmax, fc - r.step_dn / 2, 0));
    r.hi = point(p, c, nearest_vd(c, p.vdmax, fc + r.step_up / 2, 0));

    const double bw[3] = {r.lo.fig.bw, r.lock.fig.bw, r.hi.fig.bw};
    const double pk[3] = {r.lo.fig.peaking, r.lock.fig.peaking, r.hi.fig.peaking};
    r.bw_worst = worst_bandwidth(bw, bw_min, bw_max) - 1;
    r.peaking_worst = worst_peaking(pk) - 1;
    return r;
}
