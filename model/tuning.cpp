// tuning: band range, overlap, step, each band's reach, lock point, Kv and Kcm from the
// tuning table, on the monotone cubic through each band's rows (tuning.hpp).
#include "tuning.hpp"
#include "measure_error.hpp"
#include "wrdata.hpp"

#include <algorithm>
#include <cmath>
#include <map>

namespace {

const double kVoltTol = 1e-6;   // V: rows closer than this are at the same voltage

long long volt_key(double v) { return std::llround(v / kVoltTol); }

std::string band_name(int b) { return "band " + std::to_string(b); }

// Most common vcm of the table; a tie is an error.
double common_vcm(const std::vector<TuningPoint>& table) {
    std::map<long long, int> count;
    for (const auto& p : table) ++count[volt_key(p.vcm)];
    long long best = 0;
    int most = 0, ties = 0;
    for (const auto& [key, n] : count) {
        if (n > most) { most = n; best = key; ties = 0; }
        else if (n == most) ++ties;
    }
    if (ties > 0) throw MeasureError("tuning table: no single most common vcm");
    return static_cast<double>(best) * kVoltTol;
}

// Least and greatest f of a curve within [-vdmax, vdmax]: rows inside, and the ends.
void range_within(const TuningCurve& c, double vdmax, double& fmin, double& fmax) {
    const double a = std::max(c.vd.front(), -vdmax), b = std::min(c.vd.back(), vdmax);
    if (a > b) throw MeasureError("a band has no rows within |vd| <= vdmax");
    fmin = std::min(c.at(a), c.at(b));
    fmax = std::max(c.at(a), c.at(b));
    for (size_t i = 0; i < c.vd.size(); ++i)
        if (c.vd[i] >= a && c.vd[i] <= b) {
            fmin = std::min(fmin, c.f[i]);
            fmax = std::max(fmax, c.f[i]);
        }
}

// The vd nearest 0 within [-vdmax, vdmax] where the curve reaches target; false if none.
// Each segment's cubic is monotone, so a segment holds at most one crossing.
bool reach(const TuningCurve& c, double vdmax, double target, double& vd_out) {
    bool found = false;
    for (size_t i = 0; i + 1 < c.vd.size(); ++i) {
        const double v0 = std::max(c.vd[i], -vdmax), v1 = std::min(c.vd[i + 1], vdmax);
        if (v0 > v1) continue;
        const double f0 = c.at(v0), f1 = c.at(v1);
        if ((target - f0) * (target - f1) > 0) continue;
        const double v = (f1 == f0) ? v0 : c.solve(target, v0, v1);
        if (!found || std::fabs(v) < std::fabs(vd_out)) vd_out = v;
        found = true;
    }
    return found;
}

// Least-squares slope of y on x.
double ls_slope(const std::vector<double>& x, const std::vector<double>& y) {
    double mx = 0, my = 0;
    for (size_t i = 0; i < x.size(); ++i) { mx += x[i]; my += y[i]; }
    mx /= static_cast<double>(x.size());
    my /= static_cast<double>(x.size());
    double sxy = 0, sxx = 0;
    for (size_t i = 0; i < x.size(); ++i) {
        sxy += (x[i] - mx) * (y[i] - my);
        sxx += (x[i] - mx) * (x[i] - mx);
    }
    if (sxx == 0) throw MeasureError("Kcm: all vcm rows at one voltage");
    return sxy / sxx;
}

}  // namespace

std::vector<TuningPoint> read_tuning(const std::string& path) {
    const Table t = read_table(path);
    const auto& band = t.column("band");
    const auto& vd = t.column("vd");
    const auto& vcm = t.column("vcm");
    const auto& f = t.column("f_hz");
    std::vector<TuningPoint> out;
    for (size_t r = 0; r < t.rows(); ++r) {
        if (band[r] != std::floor(band[r]) || band[r] < 0 || band[r] > 7)
            throw MeasureError(path + ": band " + num(band[r]) + " is not a code 0..7");
        if (f[r] < 0) throw MeasureError(path + ": negative frequency in data row " + std::to_string(r + 1));
        out.push_back({static_cast<int>(band[r]), vd[r], vcm[r], f[r]});
    }
    return out;
}

namespace {

void check_rows(const TuningCurve& c) {
    if (c.vd.size() < 2 || c.f.size() != c.vd.size())
        throw MeasureError("a band has fewer than two tuning rows");
}

void check_within(const TuningCurve& c, double v) {
    if (v < c.vd.front() - kVoltTol || v > c.vd.back() + kVoltTol)
        throw MeasureError("vd = " + num(v) + " V lies outside the tuning rows");
}

}  // namespace

std::vector<double> TuningCurve::row_slopes() const {
    check_rows(*this);
    const size_t n = vd.size();
    std::vector<double> h(n - 1), chord(n - 1), d(n);
    for (size_t i = 0; i + 1 < n; ++i) {
        h[i] = vd[i + 1] - vd[i];
        if (!(h[i] > 0)) throw MeasureError("tuning rows are not in rising vd");
        chord[i] = (f[i + 1] - f[i]) / h[i];
    }
    if (n == 2) return {chord[0], chord[0]};
    // interior rows: weighted harmonic mean of the two chords, 0 at a turn
    for (size_t i = 1; i + 1 < n; ++i) {
        if (chord[i - 1] * chord[i] <= 0) { d[i] = 0; continue; }
        const double w1 = 2 * h[i] + h[i - 1], w2 = h[i] + 2 * h[i - 1];
        d[i] = (w1 + w2) / (w1 / chord[i - 1] + w2 / chord[i]);
    }
    // end rows: the one-sided three-row estimate, kept monotone
    auto end = [](double h0, double h1, double c0, double c1) {
        double e = ((2 * h0 + h1) * c0 - h0 * c1) / (h0 + h1);
        if (e * c0 <= 0) return 0.0;
        if (c0 * c1 <= 0 && std::fabs(e) > 3 * std::fabs(c0)) return 3 * c0;
        return e;
    };
    d[0] = end(h[0], h[1], chord[0], chord[1]);
    d[n - 1] = end(h[n - 2], h[n - 3], chord[n - 2], chord[n - 3]);
    return d;
}

size_t TuningCurve::segment(double v) const {
    check_rows(*this);
    check_within(*this, v);
    size_t i = static_cast<size_t>(std::upper_bound(vd.begin(), vd.end(), v) - vd.begin());
    return std::min(std::max<size_t>(i, 1), vd.size() - 1) - 1;
}

double TuningCurve::on_segment(const std::vector<double>& d, size_t i, double v) const {
    const double h = vd[i + 1] - vd[i], s = (v - vd[i]) / h;
    const double s2 = s * s, s3 = s2 * s;
    return f[i] * (2 * s3 - 3 * s2 + 1) + h * d[i] * (s3 - 2 * s2 + s) + f[i + 1] * (3 * s2 - 2 * s3) +
           h * d[i + 1] * (s3 - s2);
}

double TuningCurve::slope_on_segment(const std::vector<double>& d, size_t i, double v) const {
    const double h = vd[i + 1] - vd[i], s = (v - vd[i]) / h;
    const double s2 = s * s;
    return f[i] * (6 * s2 - 6 * s) / h + d[i] * (3 * s2 - 4 * s + 1) + f[i + 1] * (6 * s - 6 * s2) / h +
           d[i + 1] * (3 * s2 - 2 * s);
}

double TuningCurve::at(double v) const {
    check_rows(*this);
    check_within(*this, v);
    if (v <= vd.front()) return f.front();
    if (v >= vd.back()) return f.back();
    return on_segment(row_slopes(), segment(v), v);
}

double TuningCurve::slope(double v) const {
    check_rows(*this);
    check_within(*this, v);
    const double x = std::min(std::max(v, vd.front()), vd.back());
    return slope_on_segment(row_slopes(), segment(x), x);
}

double TuningCurve::solve(double target, double v0, double v1) const {
    const auto d = row_slopes();
    const size_t i = segment(0.5 * (v0 + v1));
    double lo = v0, hi = v1;
    const double flo = on_segment(d, i, lo);
    if (flo == target) return lo;
    if (on_segment(d, i, hi) == target) return hi;
    for (int k = 0; k < 100 && hi - lo > 1e-12; ++k) {
        const double m = 0.5 * (lo + hi);
        ((on_segment(d, i, m) - target) * (flo - target) > 0 ? lo : hi) = m;
    }
    return 0.5 * (lo + hi);
}

namespace {

// Tuning curves at the common vcm, one per band present; dead rows (f = 0) dropped and
// counted when allowed.
std::map<int, TuningCurve> tuning_curves(const std::vector<TuningPoint>& table, double vcm0,
                                         bool allow_dead, int& dead_points) {
    std::map<int, std::map<long long, std::pair<double, double>>> rows;   // band -> vd -> (vd, f)
    for (const auto& p : table) {
        if (p.f == 0) {
            if (!allow_dead)
                throw MeasureError(band_name(p.band) + " does not oscillate at vd = " +
                                   num(p.vd) + " V (f = 0; --allow-dead to go on)");
            ++dead_points;
            continue;
        }
        if (volt_key(p.vcm) != volt_key(vcm0)) continue;
        auto& band = rows[p.band];
        if (band.count(volt_key(p.vd)))
            throw MeasureError(band_name(p.band) + " has two rows at vd = " + num(p.vd) + " V");
        band[volt_key(p.vd)] = {p.vd, p.f};
    }
    std::map<int, TuningCurve> curve;
    for (const auto& [b, band] : rows) {
        if (band.size() < 2)
            throw MeasureError(band_name(b) + " has fewer than two oscillating rows at vcm = " +
                               num(vcm0) + " V");
        for (const auto& [key, row] : band) {
            curve[b].vd.push_back(row.first);
            curve[b].f.push_back(row.second);
        }
    }
    return curve;
}

// The bands that reach the target within +/-vdmax and where, the smallest |vd| first
// (ties by band).
std::vector<BandVd> reaching(const std::map<int, TuningCurve>& curve, double vdmax, double target) {
    std::vector<BandVd> out;
    for (const auto& [b, c] : curve) {
        double v = 0;
        if (reach(c, vdmax, target, v)) out.push_back({b, v});
    }
    std::stable_sort(out.begin(), out.end(),
                     [](const BandVd& x, const BandVd& y) { return std::fabs(x.vd) < std::fabs(y.vd); });
    return out;
}

// A band that does not reach the target: the secant of its two outermost rows at the end
// whose frequency is nearer the target, clipped to +/-vdmax.
double short_estimate(int band, const TuningCurve& c, double vdmax, double target) {
    const size_t n = c.vd.size();
    const bool top = std::fabs(target - c.f[n - 1]) < std::fabs(target - c.f[0]);
    const size_t i = top ? n - 2 : 0;   // the rows i and i + 1
    const double slope = (c.f[i + 1] - c.f[i]) / (c.vd[i + 1] - c.vd[i]);
    if (slope == 0)
        throw MeasureError(band_name(band) + ": its two outermost rows at vd = " + num(c.vd[i]) + " and " +
                           num(c.vd[i + 1]) + " V have one frequency: no estimate");
    const double end_vd = top ? c.vd[n - 1] : c.vd[0], end_f = top ? c.f[n - 1] : c.f[0];
    return std::min(vdmax, std::max(-vdmax, end_vd + (target - end_f) / slope));
}

// The common-mode rows are taken near vd = 0: within this of it (the lines' measured vd
// sits some 25 mV from the preset 0 at 8-11.6 ns).
const double kKcmVdMax = 0.1;   // V

// f of a curve at v, carried on by the end segment's slope up to kKcmVdMax beyond its rows
// (a common-mode row's measured vd may lie a little past the band's outermost row).
double curve_near(const TuningCurve& c, double v) {
    const double a = std::max(c.vd.front(), std::min(c.vd.back(), v));
    if (std::fabs(v - a) > kKcmVdMax)
        throw MeasureError("vd = " + num(v) + " V lies beyond the tuning rows");
    return c.at(a) + c.slope(a) * (v - a);
}

// Lock point (the band reaching the target with the smallest |vd|), Kv there, and Kcm
// from the rows at vd = 0 off the common vcm, over the bands present.
LockFigures lock_figures(const std::map<int, TuningCurve>& curve,
                         const std::vector<TuningPoint>& table, double vcm0, double vdmax,
                         double target) {
    LockFigures fig{};
    const auto reached = reaching(curve, vdmax, target);
    if (reached.empty()) {
        double lo = 0, hi = 0;
        bool first = true;
        for (const auto& [b, c] : curve) {
            double a = 0, z = 0;
            range_within(c, vdmax, a, z);
            lo = first ? a : std::min(lo, a);
            hi = first ? z : std::max(hi, z);
            first = false;
        }
        throw MeasureError("target " + num(target) + " Hz is reached by no band within |vd| <= " +
                           num(vdmax) + " V (" + num(lo) + " to " + num(hi) + " Hz)");
    }
    fig.lock_band = reached.front().band;
    fig.lock_vd = reached.front().vd;
    fig.kv = curve.at(fig.lock_band).slope(fig.lock_vd);

    // Kcm: each row off the common vcm less its band's curve at the row's own vd (the lines'
    // measured vd lies near, not at, the preset 0), against vcm, with the curve itself at
    // vcm0 (0 by definition); least squares.
    std::map<int, std::pair<std::vector<double>, std::vector<double>>> cm;
    for (const auto& p : table)
        if (p.f > 0 && volt_key(p.vcm) != volt_key(vcm0) && curve.count(p.band)) {
            if (std::fabs(p.vd) > kKcmVdMax)
                throw MeasureError(band_name(p.band) + ": a row off the common vcm at vd = " + num(p.vd) +
                                   " V, beyond " + num(kKcmVdMax) + " V of vd = 0");
            cm[p.band].first.push_back(p.vcm);
            cm[p.band].second.push_back(p.f - curve_near(curve.at(p.band), p.vd));
        }
    if (cm.empty()) throw MeasureError("tuning table has no rows near vd = 0 off the common vcm: no Kcm");
    bool have_kcm = false;
    for (auto& [b, xy] : cm) {
        xy.first.push_back(vcm0);
        xy.second.push_back(0);
        const double k = ls_slope(xy.first, xy.second);
        if (!have_kcm || std::fabs(k) > std::fabs(fig.kcm)) {
            fig.kcm = k;
            fig.kcm_band = b;
            have_kcm = true;
        }
    }
    const auto& kc = curve.at(fig.kcm_band);   // at vd = 0, or the band's row nearest it
    const double kv_band = kc.slope(std::max(kc.vd.front(), std::min(kc.vd.back(), 0.0)));
    if (kv_band == 0) throw MeasureError(band_name(fig.kcm_band) + ": df/dvd = 0 at vd = 0");
    fig.kcm_over_kv = fig.kcm / kv_band;
    return fig;
}

}  // namespace

BandReach band_reach(const std::vector<TuningPoint>& table, double vdmax, double target) {
    if (table.empty()) throw MeasureError("tuning table has no rows");
    if (!(vdmax > 0)) throw MeasureError("--vdmax must be > 0");
    int dead = 0;
    const auto curve = tuning_curves(table, common_vcm(table), false, dead);
    if (curve.empty()) throw MeasureError("tuning table has no tuning curve");
    BandReach out;
    out.reach = reaching(curve, vdmax, target);
    for (const auto& [b, c] : curve) {
        bool reached = false;
        for (const auto& r : out.reach) reached = reached || r.band == b;
        if (!reached) out.estimate.push_back({b, short_estimate(b, c, vdmax, target)});
    }
    return out;
}

double table_frequency(const std::vector<TuningPoint>& table, int band, double vd) {
    if (table.empty()) throw MeasureError("tuning table has no rows");
    int dead = 0;
    const auto curve = tuning_curves(table, common_vcm(table), false, dead);
    if (!curve.count(band)) throw MeasureError("tuning table has no rows of " + band_name(band));
    return curve.at(band).at(vd);
}

LockFigures lock_point(const std::vector<TuningPoint>& table, double vdmax, double target) {
    if (table.empty()) throw MeasureError("tuning table has no rows");
    if (!(vdmax > 0)) throw MeasureError("--vdmax must be > 0");
    const double vcm0 = common_vcm(table);
    int dead = 0;
    const auto curve = tuning_curves(table, vcm0, false, dead);
    if (curve.empty()) throw MeasureError("tuning table has no tuning curve");
    return lock_figures(curve, table, vcm0, vdmax, target);
}

TuningFigures tuning_figures(const std::vector<TuningPoint>& table, double vdmax, double target,
                             bool allow_dead) {
    if (table.empty()) throw MeasureError("tuning table has no rows");
    if (!(vdmax > 0)) throw MeasureError("--vdmax must be > 0");
    TuningFigures fig{};
    const double vcm0 = common_vcm(table);
    const auto bands = tuning_curves(table, vcm0, allow_dead, fig.dead_points);

    // Every band from 0 to the highest present must have its curve.
    const int nbands = bands.empty() ? 0 : bands.rbegin()->first + 1;
    if (nbands < 2) throw MeasureError("tuning table needs at least two bands");
    std::vector<TuningCurve> curve(static_cast<size_t>(nbands));
    for (int b = 0; b < nbands; ++b) {
        if (!bands.count(b))
            throw MeasureError(band_name(b) + " has fewer than two oscillating rows at vcm = " +
                               num(vcm0) + " V");
        curve[static_cast<size_t>(b)] = bands.at(b);
    }

    // Range of each band within the pump's reach.
    std::vector<double> lo(curve.size()), hi(curve.size());
    for (size_t b = 0; b < curve.size(); ++b) range_within(curve[b], vdmax, lo[b], hi[b]);
    fig.f_low = *std::min_element(lo.begin(), lo.end());
    fig.f_high = *std::max_element(hi.begin(), hi.end());
    fig.span = hi[0] - lo[0];
    for (size_t b = 0; b < curve.size(); ++b) fig.span = std::min(fig.span, hi[b] - lo[b]);

    // Overlap of adjacent bands as a share of the larger span (negative: a gap).
    for (size_t b = 0; b + 1 < curve.size(); ++b) {
        const double overlap = std::min(hi[b], hi[b + 1]) - std::max(lo[b], lo[b + 1]);
        const double larger = std::max(hi[b] - lo[b], hi[b + 1] - lo[b + 1]);
        if (larger <= 0) throw MeasureError(band_name(static_cast<int>(b)) + ": zero tuning span");
        const double pct = overlap / larger * 100;
        if (b == 0 || pct < fig.band_overlap_pct) fig.band_overlap_pct = pct;
    }

    // Step and gain at vd = 0.
    double kv0_sum = 0;
    for (const auto& c : curve) kv0_sum += c.slope(0);
    fig.kv0 = kv0_sum / static_cast<double>(curve.size());
    fig.step = (curve.front().at(0) - curve.back().at(0)) / static_cast<double>(curve.size() - 1);

    fig.lock = lock_figures(bands, table, vcm0, vdmax, target);
    return fig;
}

TableMatch compare_tables(const std::string& fresh, const std::string& kept) {
    const Table a = read_table(fresh), b = read_table(kept);
    const char* keys[] = {"band", "vcm", "vd_set"};
    auto same_key = [&](size_t i, size_t j) {
        for (const char* k : keys)
            if (std::fabs(a.column(k)[i] - b.column(k)[j]) > 1e-6) return false;
        return true;
    };
    TableMatch m;
    m.rows = static_cast<int>(a.rows());
    std::vector<bool> used(b.rows(), false);
    for (size_t i = 0; i < a.rows(); ++i) {
        size_t j = 0;
        while (j < b.rows() && (used[j] || !same_key(i, j))) ++j;
        if (j == b.rows()) { ++m.missing; continue; }
        used[j] = true;
        m.df_max = std::max(m.df_max, std::fabs(a.column("f_hz")[i] - b.column("f_hz")[j]));
        m.dvd_max = std::max(m.dvd_max, std::fabs(a.column("vd")[i] - b.column("vd")[j]));
    }
    for (bool u : used) if (!u) ++m.missing;
    return m;
}
