// oscillator: tuning curves and the phase integral over a closed-form line wave.
#include "loop/oscillator.hpp"
#include "measure_error.hpp"

#include <algorithm>
#include <cmath>

namespace {

const double kVoltTol = 1e-6;   // V: rows closer than this are at the same voltage
long long volt_key(double v) { return std::llround(v / kVoltTol); }

}  // namespace

const TuningCurve& Tuning::curve(int b) const {
    auto it = band.find(b);
    if (it == band.end()) throw MeasureError("the tuning table has no curve for band " + std::to_string(b));
    return it->second;
}

Tuning tuning_curves(const std::vector<TuningPoint>& table) {
    if (table.empty()) throw MeasureError("tuning table has no rows");
    // the most common vcm is the tuning curves' (other vcm rows give Kcm and are not used here)
    std::map<long long, int> count;
    for (const auto& p : table) ++count[volt_key(p.vcm)];
    long long vcm0 = 0;
    int most = 0, ties = 0;
    for (const auto& [key, n] : count) {
        if (n > most) { most = n; vcm0 = key; ties = 0; }
        else if (n == most) ++ties;
    }
    if (ties > 0) throw MeasureError("tuning table: no single most common vcm");
    std::map<int, std::map<long long, std::pair<double, double>>> rows;
    for (const auto& p : table) {
        if (volt_key(p.vcm) != vcm0) continue;
        if (rows[p.band].count(volt_key(p.vd)))
            throw MeasureError("tuning table: band " + std::to_string(p.band) + " has two rows at vd = " + num(p.vd) + " V");
        rows[p.band][volt_key(p.vd)] = {p.vd, p.f};
    }
    Tuning t;
    for (const auto& [b, r] : rows) {
        if (r.size() < 2) throw MeasureError("tuning table: band " + std::to_string(b) + " has fewer than two rows");
        for (const auto& [key, row] : r) {
            t.band[b].vd.push_back(row.first);
            t.band[b].f.push_back(row.second);
        }
    }
    return t;
}

Tuning read_tuning_curves(const std::string& path) { return tuning_curves(read_tuning(path)); }

// Each part between rows (or reach ends) is one segment of the monotone cubic: at most one
// crossing, found by TuningCurve::solve.
std::vector<double> vd_crossings(const TuningCurve& c, double f, double vdmax) {
    const double lo = std::max(c.vd.front(), -vdmax), hi = std::min(c.vd.back(), vdmax);
    std::vector<double> x{lo}, v;
    for (double row : c.vd)
        if (row > lo && row < hi) x.push_back(row);
    x.push_back(hi);
    for (size_t i = 0; i + 1 < x.size(); ++i) {
        const double f0 = c.at(x[i]), f1 = c.at(x[i + 1]);
        if ((f - f0) * (f - f1) > 0 || f0 == f1) continue;
        v.push_back(c.solve(f, x[i], x[i + 1]));
    }
    return v;
}

TableLock table_lock(const Tuning& t, double f, double vdmax) {
    TableLock best{-1, 0};
    for (const auto& [b, c] : t.band)
        for (double v : vd_crossings(c, f, vdmax))
            if (best.band < 0 || std::fabs(v) < std::fabs(best.vd)) best = {b, v};
    if (best.band < 0)
        throw MeasureError("no band of the tuning table reaches " + num(f) + " Hz within |vd| <= " + num(vdmax) + " V");
    return best;
}

Oscillator::Oscillator(Tuning tuning) { set_tuning(std::move(tuning)); }

void Oscillator::set_tuning(Tuning t) {
    if (t.band.empty()) throw MeasureError("oscillator: no tuning curve");
    std::map<int, std::vector<double>> d;
    for (const auto& [b, c] : t.band) d[b] = c.row_slopes();
    tuning_ = std::move(t);
    slopes_ = std::move(d);
}

double Oscillator::f(int band, double vd) const {
    if (held_ > 0) return held_;
    const TuningCurve& c = tuning_.curve(band);
    return scale_ * c.at(std::min(std::max(vd, c.vd.front()), c.vd.back()));
}

std::vector<double> Oscillator::pieces(const TuningCurve& c, const LineWave& w, double h) const {
    std::vector<double> cut{0, h};
    const double tt = w.turn();
    if (tt > 0 && tt < h) cut.insert(cut.begin() + 1, tt);
    std::vector<double> out{0};
    for (size_t p = 0; p + 1 < cut.size(); ++p) {   // vd is monotone on [ta, tb]
        const double ta = cut[p], tb = cut[p + 1];
        const double va = 2 * w.at(ta), vb = 2 * w.at(tb);
        std::vector<double> cross;
        for (double row : c.vd) {
            if (!((row - va) * (row - vb) < 0)) continue;
            double lo = ta, hi = tb;
            for (int k = 0; k < 200 && hi - lo > 1e-18; ++k) {
                const double mid = 0.5 * (lo + hi);
                ((2 * w.at(mid) - row) * (va - row) > 0 ? lo : hi) = mid;
            }
            cross.push_back(0.5 * (lo + hi));
        }
        std::sort(cross.begin(), cross.end());
        out.insert(out.end(), cross.begin(), cross.end());
        out.push_back(tb);
    }
    return out;
}

// Cycles over [t0, t1], on which vd stays on the segment holding vd(tm): the segment's
// cubic integrated by Gauss-Legendre quadrature on parts no longer than the wave's tau.
double Oscillator::piece_cycles(int band, const TuningCurve& c, const LineWave& w, double t0, double t1,
                                double tm) const {
    const double vm = 2 * w.at(tm);
    if (vm <= c.vd.front()) return scale_ * c.f.front() * (t1 - t0);
    if (vm >= c.vd.back()) return scale_ * c.f.back() * (t1 - t0);
    const size_t j = c.segment(vm);
    const std::vector<double>& d = slopes_.at(band);
    // 8-point Gauss-Legendre nodes and weights on [-1, 1]
    static const double x[4] = {0.1834346424956498, 0.5255324099163290, 0.7966664774136267, 0.9602898564975363};
    static const double g[4] = {0.3626837833783620, 0.3137066458778873, 0.2223810344533745, 0.1012285362903763};
    const double span = t1 - t0;
    const double parts = (w.c == 0) ? 1 : std::min(1e4, std::max(1.0, std::ceil(span / w.tau)));
    const double step = span / parts;
    double sum = 0;
    for (int p = 0; p < static_cast<int>(parts); ++p) {
        const double mid = t0 + (p + 0.5) * step, half = 0.5 * step;
        for (int k = 0; k < 4; ++k)
            sum += g[k] * half * (c.on_segment(d, j, 2 * w.at(mid - half * x[k])) +
                                  c.on_segment(d, j, 2 * w.at(mid + half * x[k])));
    }
    return scale_ * sum;
}

double Oscillator::cycles(int band, const LineWave& w, double h) const {
    if (held_ > 0) return held_ * h;
    const TuningCurve& c = tuning_.curve(band);
    const auto cut = pieces(c, w, h);
    double n = 0;
    for (size_t p = 0; p + 1 < cut.size(); ++p)
        n += piece_cycles(band, c, w, cut[p], cut[p + 1], 0.5 * (cut[p] + cut[p + 1]));
    return n;
}

double Oscillator::time_to_cycles(int band, const LineWave& w, double h, double n) const {
    if (held_ > 0) {
        const double t = n / held_;
        return (t <= h) ? t : -1;
    }
    const TuningCurve& c = tuning_.curve(band);
    const auto cut = pieces(c, w, h);
    double done = 0;
    for (size_t p = 0; p + 1 < cut.size(); ++p) {
        const double ta = cut[p], tb = cut[p + 1], tm = 0.5 * (ta + tb);
        const double here = piece_cycles(band, c, w, ta, tb, tm);
        if (done + here < n) {
            done += here;
            continue;
        }
        // cycles grow monotonically on the piece (f >= 0): Newton steps (the derivative is
        // f itself) kept inside a shrinking bracket, bisection where a step leaves it
        const double vm = 2 * w.at(tm);
        const bool end_row = vm <= c.vd.front() || vm >= c.vd.back();
        const size_t j = end_row ? 0 : c.segment(vm);
        const std::vector<double>& d = slopes_.at(band);
        auto f_at = [&](double t) {
            if (end_row) return scale_ * (vm <= c.vd.front() ? c.f.front() : c.f.back());
            return scale_ * c.on_segment(d, j, 2 * w.at(t));
        };
        double lo = ta, hi = tb;
        double t = ta + (here > 0 ? (n - done) / here : 0.5) * (tb - ta);
        for (int k = 0; k < 200 && hi - lo > 1e-18; ++k) {
            const double g = done + piece_cycles(band, c, w, ta, t, tm) - n;
            if (g == 0) return t;
            (g < 0 ? lo : hi) = t;
            const double fr = f_at(t);
            double next = (fr > 0) ? t - g / fr : 0.5 * (lo + hi);
            if (!(next > lo && next < hi)) next = 0.5 * (lo + hi);
            if (std::fabs(next - t) <= 1e-18) return next;
            t = next;
        }
        return hi;
    }
    return -1;
}
