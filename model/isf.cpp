// isf: each kick's lasting phase step from the rising crossings around it, and Gamma(x).
#include "isf.hpp"
#include "crossings.hpp"
#include "measure_error.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>

namespace {

const double kPi = 3.14159265358979323846;

// Solves the normal equations A p = y (n x n, Gaussian elimination, partial pivoting).
std::vector<double> solve(std::vector<std::vector<double>> a, std::vector<double> y) {
    const size_t n = y.size();
    for (size_t c = 0; c < n; ++c) {
        size_t piv = c;
        for (size_t r = c + 1; r < n; ++r)
            if (std::fabs(a[r][c]) > std::fabs(a[piv][c])) piv = r;
        if (!(std::fabs(a[piv][c]) > 0)) throw MeasureError("isf: singular fit");
        std::swap(a[c], a[piv]);
        std::swap(y[c], y[piv]);
        for (size_t r = c + 1; r < n; ++r) {
            const double f = a[r][c] / a[c][c];
            for (size_t k = c; k < n; ++k) a[r][k] -= f * a[c][k];
            y[r] -= f * y[c];
        }
    }
    std::vector<double> p(n);
    for (size_t c = n; c-- > 0;) {
        double s = y[c];
        for (size_t k = c + 1; k < n; ++k) s -= a[c][k] * p[k];
        p[c] = s / a[c][c];
    }
    return p;
}

// Least squares: rows of basis values b[i] against y[i].
std::vector<double> least_squares(const std::vector<std::vector<double>>& b, const std::vector<double>& y) {
    const size_t m = b.front().size();
    std::vector<std::vector<double>> a(m, std::vector<double>(m, 0));
    std::vector<double> r(m, 0);
    for (size_t i = 0; i < b.size(); ++i)
        for (size_t j = 0; j < m; ++j) {
            r[j] += b[i][j] * y[i];
            for (size_t k = 0; k < m; ++k) a[j][k] += b[i][j] * b[i][k];
        }
    return solve(a, r);
}

std::vector<double> fourier_row(double x, int harmonics) {
    std::vector<double> row{1.0};
    for (int n = 1; n <= harmonics; ++n) {
        row.push_back(std::cos(n * x));
        row.push_back(std::sin(n * x));
    }
    return row;
}

}  // namespace

double Isf::at(double x) const {
    const auto row = fourier_row(x, static_cast<int>((coef.size() - 1) / 2));
    double g = 0;
    for (size_t j = 0; j < coef.size(); ++j) g += coef[j] * row[j];
    return g;
}

Isf isf_from_kicks(const Signal& s, const std::vector<Kick>& kicks, const IsfOptions& o) {
    if (s.t.size() < 3) throw MeasureError("isf: the waveform has fewer than 3 samples");
    if (static_cast<int>(kicks.size()) < o.min_kicks)
        throw MeasureError("isf: " + std::to_string(kicks.size()) + " kicks, at least " +
                           std::to_string(o.min_kicks) + " needed");
    if (static_cast<int>(kicks.size()) < 2 * o.harmonics + 2)
        throw MeasureError("isf: too few kicks for a series to harmonic " + std::to_string(o.harmonics));
    if (!(o.ldiff > 0)) throw MeasureError("isf: the tank's inductance must be > 0");
    for (size_t k = 0; k < kicks.size(); ++k) {
        if (!(kicks[k].q > 0)) throw MeasureError("isf: kick " + std::to_string(k) + " has charge <= 0");
        if (k > 0 && !(kicks[k].t > kicks[k - 1].t)) throw MeasureError("isf: kick times do not rise");
    }
    if (kicks.front().t <= s.t.front() || kicks.back().t >= s.t.back())
        throw MeasureError("isf: a kick lies outside the waveform");

    // the amplitude: half the swing of each whole cycle before the first kick, median
    const double vmax = *std::max_element(s.x.begin(), s.x.end());
    const double vmin = *std::min_element(s.x.begin(), s.x.end());
    if (!(vmax > 0 && vmin < 0)) throw MeasureError("isf: the tank voltage does not cross zero");
    const auto rise = crossings(s, 0, Edge::rising, 0.2 * std::min(vmax, -vmin));
    std::vector<double> amps;
    for (size_t i = 1; i < rise.size() && rise[i] < kicks.front().t - o.guard; ++i) {
        double hi = -1e300, lo = 1e300;
        for (size_t j = 0; j < s.t.size(); ++j)
            if (s.t[j] >= rise[i - 1] && s.t[j] < rise[i]) { hi = std::max(hi, s.x[j]); lo = std::min(lo, s.x[j]); }
        amps.push_back((hi - lo) / 2);
    }
    if (amps.size() < 3) throw MeasureError("isf: fewer than 3 whole cycles before the first kick");
    std::sort(amps.begin(), amps.end());
    Isf r;
    r.amp = amps[amps.size() / 2];

    double period_sum = 0;
    for (size_t k = 0; k < kicks.size(); ++k) {
        const double tk = kicks[k].t;
        const double prev = k == 0 ? s.t.front() - o.settle : kicks[k - 1].t;
        const double next = k + 1 == kicks.size() ? s.t.back() + o.guard : kicks[k + 1].t;
        const double b0 = prev + o.settle, b1 = tk - o.guard;
        const double a0 = tk + o.settle, a1 = next - o.guard;
        // the crossings' own count is the cycle index (consecutive rising crossings)
        std::vector<std::vector<double>> rows;
        std::vector<double> ts;
        int nb = 0, na = 0;
        long last_before = -1;
        for (size_t i = 0; i < rise.size(); ++i)
            if (rise[i] < tk) last_before = static_cast<long>(i);
        if (last_before < 0) throw MeasureError("isf: no crossing before kick " + std::to_string(k));
        for (size_t i = 0; i < rise.size(); ++i) {
            const bool before = rise[i] >= b0 && rise[i] <= b1;
            const bool after = rise[i] >= a0 && rise[i] <= a1;
            if (!before && !after) continue;
            const double n = static_cast<double>(static_cast<long>(i) - last_before);
            rows.push_back({1.0, n, n * n, after ? 1.0 : 0.0});
            ts.push_back(rise[i]);
            (after ? na : nb) += 1;
        }
        if (nb < o.min_crossings || na < o.min_crossings)
            throw MeasureError("isf: kick " + std::to_string(k) + " has " + std::to_string(nb) + " crossings before and " +
                               std::to_string(na) + " after, at least " + std::to_string(o.min_crossings) + " each");
        const auto p = least_squares(rows, ts);
        // the kick's cycle index on the before-fit, a + b n + c n^2 = tk (Newton from the line)
        double nk = (tk - p[0]) / p[1];
        for (int it = 0; it < 4; ++it) nk -= (p[0] + p[1] * nk + p[2] * nk * nk - tk) / (p[1] + 2 * p[2] * nk);
        const double period = p[1] + 2 * p[2] * nk;
        if (!(period > 0)) throw MeasureError("isf: no period around kick " + std::to_string(k));
        period_sum += period;
        KickReading kr;
        kr.t = tk;
        kr.q = kicks[k].q;
        kr.u = nk - std::floor(nk);
        kr.x = std::fmod(2 * kPi * (kr.u + 0.75), 2 * kPi);
        kr.dphi = -2 * kPi * p[3] / period;
        kr.before = nb;
        kr.after = na;
        r.kicks.push_back(kr);
    }
    r.f0 = static_cast<double>(kicks.size()) / period_sum;
    const double w0 = 2 * kPi * r.f0;
    r.ctank = 1 / (w0 * w0 * o.ldiff);
    r.qmax = r.ctank * r.amp;
    std::vector<std::vector<double>> rows;
    std::vector<double> g;
    for (auto& kr : r.kicks) {
        kr.gamma = kr.dphi * r.qmax / kr.q;
        rows.push_back(fourier_row(kr.x, o.harmonics));
        g.push_back(kr.gamma);
    }
    r.coef = least_squares(rows, g);
    r.dc = r.coef[0];
    double ms = r.dc * r.dc;
    for (size_t j = 1; j < r.coef.size(); ++j) ms += r.coef[j] * r.coef[j] / 2;
    r.rms = std::sqrt(ms);
    double res = 0;
    for (const auto& kr : r.kicks) res += std::pow(kr.gamma - r.at(kr.x), 2);
    r.residual = std::sqrt(res / static_cast<double>(r.kicks.size()));
    return r;
}

std::vector<Kick> read_kicks(const std::string& path) {
    const Table t = read_table(path);
    const auto& ts = t.column("t_s");
    const auto& qs = t.column("q_c");
    std::vector<Kick> k;
    for (size_t i = 0; i < ts.size(); ++i) k.push_back({ts[i], qs[i]});
    return k;
}

Signal read_isf_wave(const std::string& path) {
    const Table w = read_table(path);
    if (w.names.size() != 2 || w.names[0] != "t_s" || w.names[1] != "vdiff_v")
        throw MeasureError(path + ": expected the columns t_s vdiff_v");
    Signal s{w.cols[0], w.cols[1]};
    for (size_t i = 1; i < s.t.size(); ++i)
        if (!(s.t[i] > s.t[i - 1])) throw MeasureError(path + ": time does not rise at data row " + std::to_string(i + 1));
    return s;
}

void write_isf(const std::string& path, const Isf& f) {
    std::ofstream d(path);
    d << std::setprecision(9) << "t_s u x_rad dphi_rad gamma q_c\n";
    for (const auto& k : f.kicks) d << k.t << " " << k.u << " " << k.x << " " << k.dphi << " " << k.gamma << " " << k.q << "\n";
    d << "\nx_rad gamma_series\n";
    for (int i = 0; i < 64; ++i) {
        const double x = 2 * kPi * i / 64;
        d << x << " " << f.at(x) << "\n";
    }
    if (!d) throw MeasureError(path + ": cannot write");
}
