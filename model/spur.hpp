// spur: reference sidebands from the control-line ripple. vd = p - n and vc = (p + n)/2
// over the largest whole number of reference periods after `from`, resampled uniformly;
// their Fourier amplitudes Vd_k, Vc_k at k*fref give the frequency deviation
//     df_k = |Kv * Vd_k| + |Kcm * Vc_k|          (magnitudes added: a bound)
// and the narrow-band FM sideband at offset k*fref
//     spur_k = 20 log10(df_k / (2 k fref))       dBc.
#pragma once
#include <array>
#include <cstddef>
#include <vector>

constexpr int kSpurHarmonics = 5;

struct SpurFigures {
    std::array<double, kSpurHarmonics> dbc;   // k = 1..5
    double worst_dbc;
    int worst_k;
    double vd_ripple, vc_ripple;              // V, first-harmonic amplitudes
    size_t periods;
};

// Uniform samples a reference period: a power of two, at least 1024 and at least eight
// times the waveform's own points a period over the window (edges between points stay sharp).
size_t samples_per_period(const std::vector<double>& t, double from, double fref, size_t periods);

// Amplitudes of x(t) at k*fref, k = 1..5, over [from, from + periods/fref], from
// `per_period` uniform samples a period of its linear interpolant.
std::array<double, kSpurHarmonics> harmonic_amplitudes(const std::vector<double>& t,
                                                       const std::vector<double>& x, double from,
                                                       double fref, size_t periods, size_t per_period);

SpurFigures spur_figures(const std::vector<double>& t, const std::vector<double>& p,
                         const std::vector<double>& n, double kv, double kcm, double fref, double from);
