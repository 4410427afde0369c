// spur: Fourier components of the control ripple at the reference harmonics.
#include "spur.hpp"
#include "measure_error.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <string>

namespace {
const double kPi = 3.14159265358979323846;
}

size_t samples_per_period(const std::vector<double>& t, double from, double fref, size_t periods) {
    const double to = from + static_cast<double>(periods) / fref;
    const auto first = std::lower_bound(t.begin(), t.end(), from);
    const auto last = std::upper_bound(t.begin(), t.end(), to);
    const double own = static_cast<double>(last - first) / static_cast<double>(periods);
    size_t n = 1024;
    while (static_cast<double>(n) < 8 * own) n *= 2;
    return n;
}

std::array<double, kSpurHarmonics> harmonic_amplitudes(const std::vector<double>& t,
                                                       const std::vector<double>& x, double from,
                                                       double fref, size_t periods, size_t per_period) {
    const double dt = 1.0 / (fref * static_cast<double>(per_period));
    // e^{-j 2 pi k fref dt}: the rotation of harmonic k a sample; the grid repeats every
    // period, so each harmonic's phasor restarts at 1 at each period's first sample.
    std::array<std::complex<double>, kSpurHarmonics> step, sum{};
    for (int k = 1; k <= kSpurHarmonics; ++k) step[k - 1] = std::polar(1.0, -2 * kPi * k / static_cast<double>(per_period));
    size_t i = 1;
    for (size_t m = 0; m < periods; ++m) {
        std::array<std::complex<double>, kSpurHarmonics> phasor;
        phasor.fill(1.0);
        for (size_t j = 0; j < per_period; ++j) {
            const double tj = from + (static_cast<double>(m) * static_cast<double>(per_period) + static_cast<double>(j)) * dt;
            while (i + 1 < t.size() && t[i] < tj) ++i;   // t[i-1] <= tj <= t[i]
            const double t0 = t[i - 1], t1 = t[i];
            const double xj = (t1 == t0) ? x[i] : x[i - 1] + (x[i] - x[i - 1]) * (tj - t0) / (t1 - t0);
            for (int k = 0; k < kSpurHarmonics; ++k) {
                sum[k] += xj * phasor[k];
                phasor[k] *= step[k];
            }
        }
    }
    std::array<double, kSpurHarmonics> amplitude;
    const double ns = static_cast<double>(periods * per_period);
    for (int k = 0; k < kSpurHarmonics; ++k) amplitude[k] = 2.0 * std::abs(sum[k]) / ns;
    return amplitude;
}

SpurFigures spur_figures(const std::vector<double>& t, const std::vector<double>& p,
                         const std::vector<double>& n, double kv, double kcm, double fref, double from) {
    if (!(fref > 0)) throw MeasureError("--fref must be > 0");
    if (from < t.front()) throw MeasureError("--from lies before the waveform");
    const double span = (t.back() - from) * fref;
    if (!(span >= 1.0 - 1e-9)) throw MeasureError("less than one reference period after --from");
    SpurFigures fig{};
    fig.periods = static_cast<size_t>(std::floor(span + 1e-9));

    std::vector<double> vd(t.size()), vc(t.size());
    for (size_t i = 0; i < t.size(); ++i) {
        vd[i] = p[i] - n[i];
        vc[i] = 0.5 * (p[i] + n[i]);
    }
    const size_t per_period = samples_per_period(t, from, fref, fig.periods);
    const auto vd_k = harmonic_amplitudes(t, vd, from, fref, fig.periods, per_period);
    const auto vc_k = harmonic_amplitudes(t, vc, from, fref, fig.periods, per_period);
    fig.vd_ripple = vd_k[0];
    fig.vc_ripple = vc_k[0];
    for (int k = 1; k <= kSpurHarmonics; ++k) {
        const double df = std::fabs(kv * vd_k[k - 1]) + std::fabs(kcm * vc_k[k - 1]);
        if (!(df > 0))
            throw MeasureError("no ripple at " + std::to_string(k) + " x fref: the deviation is zero");
        const double dbc = 20 * std::log10(df / (2 * k * fref));
        fig.dbc[k - 1] = dbc;
        if (k == 1 || dbc > fig.worst_dbc) {
            fig.worst_dbc = dbc;
            fig.worst_k = k;
        }
    }
    return fig;
}
