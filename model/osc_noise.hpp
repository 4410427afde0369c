// osc_noise: the free-running oscillator's phase noise from its ISF and the .noise of its
// devices at the cycle's frozen points, as in "A general theory of phase noise in
// electrical oscillators" (A. Hajimiri and T. H. Lee, IEEE JSSC 1998; the sections on the
// ISF, on cyclostationary sources and on the up-conversion of 1/f noise). All ESTIMATES.
//
// A device's noise current into the tank (differential, A^2/Hz one-sided) at frozen point m
// of M (phase x_m = 2 pi (m/M + 3/4), the ISF's convention) is D_m(f), from benches/
// osc_noise.sp. Its excess phase obeys dphi/dt = Gamma(x) i(t) / q_max, and with
// i(t) = alpha(x) i0(t):  G(x, f) = Gamma(x) s(x) sqrt(D(x, f)),  G_n(f) its n-th complex
// Fourier coefficient over the cycle (s = the sign of the device's share, below). Noise at
// n f0 + df lands at df, so, one-sided, rad^2/Hz:
//     S_phi(df) = ( |G_0(df)|^2 + 2 sum_{n=1..K} |G_n(n f0)|^2 ) / ( q_max^2 (2 pi df)^2 )
// For white stationary noise this is S_i Gamma_rms^2 / (q_max^2 (2 pi df)^2), i.e.
// L = S_phi / 2 = Gamma_rms^2 S_i / (2 q_max^2 dw^2), the paper's white-noise result; the
// n = 0 term carries a source's 1/f noise up through Gamma_eff's dc value c0 (1/f^3).
// Only Gamma / q_max = dphi / dq enters: q_max cancels.
//
// The sign s(x): a device whose noise reaches the tank through the tail current (the tail
// device, its switch, its mirror and filter, the bias block) is steered by the pair: its
// share enters outp when outn is high and outn when outp is high, so s = sign(v(outp,outn));
// every other device's noise keeps its direction into the tank over the cycle, s = +1.
#pragma once
#include "isf.hpp"

#include <map>
#include <string>
#include <vector>

// One plot of an ngspice raw file (ascii or binary, real): names and columns.
struct RawPlot {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> cols;
};
RawPlot read_raw(const std::string& path);

// The group a device's noise is shown under (from its instance path), and whether the pair
// steers it.
std::string noise_group(const std::string& device);
bool noise_group_steered(const std::string& group);

struct FrozenPoint {
    double u;       // fraction of the cycle after the rising crossing
    double vdiff;   // v(outp) - v(outn), V
};
// osc_points.tsv of benches/osc_tune.sp: columns u, fz_outp, fz_outn (others ignored).
std::vector<FrozenPoint> read_frozen_points(const std::string& path);

// The noise of one frozen point: its frequencies and each device's density (A^2/Hz), and
// each device's flicker mechanisms alone.
struct PointNoise {
    std::vector<double> f;
    std::map<std::string, std::vector<double>> total;     // device -> D(f)
    std::map<std::string, std::vector<double>> flicker;   // device -> its 1/f part
};
// From a spectra plot of benches/osc_noise.sp: onoise_<device> (a device's total) and
// onoise_<device>_<mechanism> vectors in A/sqrt(Hz); the totals must sum to
// onoise_spectrum within 1 % at every frequency (else a garbled file).
PointNoise point_noise(const RawPlot& p);

struct OscPnOptions {
    int harmonics = 8;         // K: the carrier's harmonics whose noise folds down
    double f1 = 1e3, f2 = 1e9; // output offsets, Hz
    int per_decade = 20;
};

struct OscPn {
    std::vector<double> f;                               // offsets, Hz
    std::vector<double> total;                           // S_phi, rad^2/Hz
    std::map<std::string, std::vector<double>> group;    // by noise_group
    std::map<std::string, std::vector<double>> flicker;  // each group's 1/f mechanisms alone
    std::vector<double> flicker_total;
    std::map<std::string, double> device_1mhz;           // each device's S_phi at 1 MHz
    // the tail's Norton current over the cycle (groups tail and bias): mean of D over the
    // points, white part (the total less the flicker mechanisms) and flicker part, at f_tail
    std::vector<double> f_tail, tail_white, tail_flicker;
    bool has_tail = false;           // the tail device (xosc.xcore.xmt) is among the devices
    double tail_gamma_eff_dc = 0;    // its |G_0| / rms(alpha) at the lowest frequency
    double tail_gamma_eff_rms = 0;   // its rms of Gamma alpha / rms(alpha) at f0
};

OscPn osc_phase_noise(const Isf& isf, const std::vector<FrozenPoint>& pts,
                      const std::vector<PointNoise>& noise, const OscPnOptions& o);

// S_phi (rad^2/Hz) at f by log-log interpolation on the result's grid.
double sphi_at(const std::vector<double>& f, const std::vector<double>& s, double at);
