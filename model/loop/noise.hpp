// noise: the locked loop's output phase noise by source and its integral, the random
// jitter ESTIMATE. ngspice has no periodic noise analysis and its devices are silent in
// transient, so every figure here is an estimate from small-signal densities (.noise and
// the oscillator's impulse sensitivity), shaped by the loop's linear transfer functions.
//
// The loop is response.cpp's (loop_response.hpp), at the lock point's Kv:
//   G(s) = diff Icp Z(s) Kv / s     forward gain, phase error at the detector to output phase
//   T(s) = G(s) / N                 gain around the loop
//   H(s) = G(s) / (1 + T(s))        reference phase to output phase (N in band)
// Z is the half circuit of the differential filter; diff = 2: a differential current i_d =
// i_vtp - i_vtn into the lines gives vd = i_d Z, and the pump's signal is i_d = diff Icp
// (phase error / 2 pi).
//
// Sources: one-sided densities S(f) on their own frequency grids, interpolated log-log
// between grid points (a power law is exact), each of a kind:
//   vco   S_phi of the free-running oscillator, rad^2/Hz at the output (L(f) in dBc/Hz is
//         S_phi / 2: sphi_of_dbc and dbc_of_sphi are the one conversion)
//   ref   phase noise of the reference path, rad^2/Hz at the reference (fref)
//   div   the feedback divider's phase noise, rad^2/Hz referred to its output (fref)
//   pump  the pump's differential output current noise i_d, A^2/Hz, as the lines see it on
//         average over the reference cycle (the on-state density times the duty)
//   res   the open-circuit noise voltage at vd with the pump off (filter resistors), V^2/Hz
//   taps  the bridge taps' differential noise voltage v(vbp, vbn), V^2/Hz: both taps come
//         from one current (vbp, vbn = vcmc +/- It Rt), so its noise moves them apart, the
//         one direction the bridge does not cancel, and v(vbp, vbn) tunes the oscillator
//         as -vd does (gain kTapsGain = -1)
// and their transfers |X(j 2 pi f)|^2 to the output phase:
//   vco   |1 / (1 + T)|^2
//   ref   |H|^2                        (N^2 |T / (1 + T)|^2)
//   div   |H|^2
//   pump  |(2 pi / (diff Icp)) H|^2    (= |2 pi Kv Z / s / (1 + T)|^2)
//   res   |(2 pi Kv / s) / (1 + T)|^2  (vd moves the oscillator's phase by 2 pi Kv / s)
//   taps  |kTapsGain (2 pi Kv / s) / (1 + T)|^2   (res's path, the taps acting as -vd)
// Sources are independent: the total is the sum of the shaped densities.
//
// Integral: sigma^2 = int_f1^f2 S_out(f) df by the trapezoid rule in ln f, S_out(f) f d ln f,
// on a grid of kPointsPerDecade points a decade from f1 to f2 (both ends on the grid); on a
// flat density (S f exponential in ln f) it reads high by h^2/12 = 4.4e-5, h = ln 10 / 100.
// Jitter: sigma / (2 pi f0), f0 = N fref.
#pragma once
#include "loop_response.hpp"

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

enum class NoiseKind { vco, ref, div, pump, res, taps };

// v(vbp, vbn) on the oscillator's tuning, in units of vd: a rise of vbp lifts the vtp half's
// gates (as vtp falling does), a fall of vbn lifts the vtn half's Vgs (as vtn rising does),
// so the taps' difference acts as -vd, by the bridge's symmetry with the gain of one (the
// varactors' body bias left out; not measured on transistors).
constexpr double kTapsGain = -1.0;

// "vco", "ref", "div", "pump", "res", "taps"; any other name throws MeasureError.
NoiseKind noise_kind(const std::string& name);
std::string kind_name(NoiseKind k);

// L(f) in dBc/Hz and the one-sided phase density S_phi in rad^2/Hz: S_phi = 2 10^(L/10).
double sphi_of_dbc(double l_dbc);
double dbc_of_sphi(double s_phi);

// One-sided density on a grid: f > 0 strictly rising, psd > 0 (log-log interpolation).
struct Spectrum {
    std::vector<double> f, psd;
    // log-log between the grid points; throws outside [f.front(), f.back()]
    double at(double freq) const;
};

// Throws MeasureError unless the grid is a density as above with at least two points.
void check_spectrum(const Spectrum& s, const std::string& what);

// A source file: a header line `f_hz psd`, then one `f psd` row a line (spaces or tabs);
// blank lines and lines starting with # are skipped. Throws on a missing file, a wrong
// header, a garbled or short row, fewer than two rows, or a grid check_spectrum rejects.
Spectrum read_spectrum(const std::string& path);

struct NoiseSource {
    NoiseKind kind;
    Spectrum psd;   // unit by kind (above)
};

// |X(j 2 pi f)|^2 from a source of this kind to the output phase, rad^2 per unit^2.
double noise_transfer(const Loop& l, NoiseKind k, double f);

// The source's share of the output phase density at f, rad^2/Hz (one-sided).
double output_psd(const Loop& l, const NoiseSource& s, double f);

constexpr int kPointsPerDecade = 100;

// int_f1^f2 s(f) df, trapezoid in ln f as above; f1 < f2, both > 0.
template <class F>
double integrate_log(F s, double f1, double f2);

struct JitterEstimate {
    double f0;                           // Hz, N fref
    std::vector<double> sigma_source;    // rad rms, one per source, in the sources' order
    double sigma;                        // rad rms of the total
    double jitter() const;               // s rms, total
    double jitter_source(size_t k) const;
};

// The estimate over [f1, f2]. Throws if f1 >= f2, f1 <= 0, no source is given, or a
// source's grid does not cover [f1, f2].
JitterEstimate jitter_estimate(const Loop& l, double fref, const std::vector<NoiseSource>& sources,
                               double f1, double f2);

// The total output density at f, rad^2/Hz (every source must cover f).
double total_output_psd(const Loop& l, const std::vector<NoiseSource>& sources, double f);

// ---- template definition
template <class F>
double integrate_log(F s, double f1, double f2) {
    const double decades = std::log10(f2 / f1);
    const int n = std::max(1, static_cast<int>(std::ceil(decades * kPointsPerDecade)));
    const double h = std::log(f2 / f1) / n;   // step in ln f
    double sum = 0;
    for (int i = 0; i <= n; ++i) {
        const double f = i == n ? f2 : f1 * std::exp(h * i);
        const double w = (i == 0 || i == n) ? 0.5 : 1.0;
        sum += w * s(f) * f;
    }
    return sum * h;
}
