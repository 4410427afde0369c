// loop_response: bandwidth, peaking, crossover and phase margin of the third-order loop.
#include "loop_response.hpp"
#include "measure_error.hpp"

#include <cmath>

namespace {

const double kPi = 3.14159265358979323846;

cplx jw(double f) { return cplx(0, 2 * kPi * f); }

double closed_mag(const Loop& l, double f) { return std::abs(l.H(jw(f)) / l.N); }
double open_mag(const Loop& l, double f) { return std::abs(l.T(jw(f))); }

// Bisection on a log scale for g(f) = 0 with g(lo) > 0 > g(hi).
template <class F>
double bisect_log(F g, double lo, double hi) {
    for (int i = 0; i < 200; ++i) {
        const double mid = std::sqrt(lo * hi);
        (g(mid) > 0 ? lo : hi) = mid;
        if (hi / lo < 1 + 1e-12) break;
    }
    return std::sqrt(lo * hi);
}

// Log-spaced sweep: 200 points a decade from 1 Hz to 100 THz.
const double kSweepLo = 1.0, kSweepHi = 1e14;
const int kPerDecade = 200;
double sweep_f(int i) { return kSweepLo * std::pow(10.0, static_cast<double>(i) / kPerDecade); }
const int kSweepN = 14 * kPerDecade;

}  // namespace

cplx LoopFilter::Z(cplx s) const {
    return (1.0 + s * R * C1) / (s * (C1 + C2) * (1.0 + s * R * C1 * C2 / (C1 + C2)));
}

double LoopFilter::fz() const { return 1 / (2 * kPi * R * C1); }
double LoopFilter::fp3() const { return (C1 + C2) / (2 * kPi * R * C1 * C2); }

cplx Loop::G(cplx s) const { return diff * Icp * lf.Z(s) * Kv / s; }

LoopFigures loop_figures(const Loop& l) {
    if (!(l.Icp > 0 && l.Kv > 0 && l.N > 0 && l.diff > 0 && l.lf.R > 0 && l.lf.C1 > 0 && l.lf.C2 > 0))
        throw MeasureError("loop parameters must all be > 0");
    LoopFigures fig{};
    fig.fz = l.lf.fz();
    fig.fp3 = l.lf.fp3();

    // Peak of |H/N|: the sweep's largest point, refined by golden section on log f.
    int ipk = 0;
    for (int i = 1; i <= kSweepN; ++i)
        if (closed_mag(l, sweep_f(i)) > closed_mag(l, sweep_f(ipk))) ipk = i;
    double a = std::log(sweep_f(std::max(ipk - 1, 0))), b = std::log(sweep_f(std::min(ipk + 1, kSweepN)));
    const double gr = (std::sqrt(5.0) - 1) / 2;
    for (int i = 0; i < 200 && b - a > 1e-12; ++i) {
        const double c = b - gr * (b - a), d = a + gr * (b - a);
        if (closed_mag(l, std::exp(c)) > closed_mag(l, std::exp(d))) b = d; else a = c;
    }
    const double f_peak = std::exp(0.5 * (a + b));
    fig.peaking = 20 * std::log10(std::max(closed_mag(l, f_peak), closed_mag(l, kSweepLo)));

    // -3 dB: the first sweep point above the peak below 1/sqrt(2), then bisection.
    const double m3 = 1 / std::sqrt(2.0);
    int i3 = -1;
    for (int i = ipk; i <= kSweepN; ++i)
        if (closed_mag(l, sweep_f(i)) < m3) { i3 = i; break; }
    if (i3 <= 0) throw MeasureError("closed-loop response has no -3 dB point below 100 THz");
    fig.bw = bisect_log([&](double f) { return closed_mag(l, f) - m3; }, sweep_f(i3 - 1), sweep_f(i3));

    // Crossover |T| = 1 (|T| falls with f), and the phase margin there.
    int ic = -1;
    for (int i = 0; i <= kSweepN; ++i)
        if (open_mag(l, sweep_f(i)) < 1) { ic = i; break; }
    if (ic <= 0) throw MeasureError("open-loop gain has no unity crossing in 1 Hz to 100 THz");
    fig.fc = bisect_log([&](double f) { return open_mag(l, f) - 1; }, sweep_f(ic - 1), sweep_f(ic));
    fig.pm = 180 + std::arg(l.T(jw(fig.fc))) * 180 / kPi;   // arg in (-180, 180]
    if (fig.pm > 180) fig.pm -= 360;
    return fig;
}
