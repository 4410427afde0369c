// isf: the oscillator's impulse sensitivity function from small charge kicks in one
// transient ("A general theory of phase noise in electrical oscillators", A. Hajimiri and
// T. H. Lee, IEEE JSSC 1998, section on the impulse sensitivity function).
//
// A charge q into the tank (differential: into outp, out of outn) at phase x of the cycle
// moves the oscillation's phase for good by
//     dphi = Gamma(x) q / q_max,      q_max = C_tank A,   C_tank = 1 / (w0^2 L_diff)
// with A the differential peak amplitude. Phase convention: v(outp, outn) = A cos(x), so
// x = 3 pi/2 at a rising zero crossing and an ideal LC tank has Gamma(x) = -sin(x) (a
// kick at the rising crossing advances the phase: the crossings come earlier).
//
// Each kick's phase step is read from the rising zero crossings around it: one least-squares
// fit over the crossings of a window before the kick and one after it (once the amplitude
// has relaxed), t_n = a + b n + c n^2 + d [after], n the cycle count, so that the slow drift
// of the frequency (b, c) is shared and d is the step in time; dphi = -2 pi d / T at the
// kick, T = b + 2 c n_k. Only dphi / q enters the phase noise; q_max scales Gamma alone.
#pragma once
#include "wrdata.hpp"

#include <vector>

struct Kick {
    double t;   // s, the current pulse's centroid
    double q;   // C, into outp and out of outn
};

struct KickReading {
    double t, q;
    double u;      // fraction of the cycle after the last rising crossing, [0, 1)
    double x;      // phase, rad, [0, 2 pi): 2 pi (u + 3/4) mod 2 pi
    double dphi;   // rad, the lasting phase step
    double gamma;  // dphi q_max / q
    int before, after;   // crossings in each fit
};

struct IsfOptions {
    double ldiff = 1e-9;     // H, the tank's differential inductance (C_tank from it)
    double settle = 1e-9;    // s after a kick before the after-fit starts (amplitude relaxed)
    double guard = 20e-12;   // s kept clear before a kick and before the next one
    int harmonics = 6;       // Fourier series of Gamma up to this harmonic
    int min_kicks = 16;      // fewer kicks: an error
    int min_crossings = 4;   // fewer crossings in a fit: an error
};

struct Isf {
    std::vector<KickReading> kicks;   // in time order
    double f0 = 0;        // Hz, mean of the fits' local frequencies
    double amp = 0;       // V, differential peak amplitude before the first kick (median)
    double ctank = 0;     // F
    double qmax = 0;      // C
    // Gamma(x) = c[0] + sum_n (c[2n-1] cos(n x) + c[2n] sin(n x)), n = 1..harmonics
    std::vector<double> coef;
    double rms = 0;       // rms of the series over the cycle
    double dc = 0;        // c[0], the series' mean (c0 / 2 in the paper's notation)
    double residual = 0;  // rms of the kicks' Gamma less the series
    double at(double x) const;
};

// The ISF from the differential tank voltage s (time, v(outp, outn)) over the kicks' span
// and the kicks themselves (time order). Throws MeasureError on too few kicks, a kick
// outside the waveform, too few crossings around a kick or a non-positive q.
Isf isf_from_kicks(const Signal& s, const std::vector<Kick>& kicks, const IsfOptions& o);

// The kicks' file: header `t_s q_c`, one kick a row, times rising.
std::vector<Kick> read_kicks(const std::string& path);

// The tank's file: header `t_s vdiff_v`, times rising (osc_tune.sp's isf_wave.tsv).
Signal read_isf_wave(const std::string& path);

// Each kick (t_s u x_rad dphi_rad gamma q_c), then Gamma(x) of the series at 64 points:
// two blocks, each with its header line.
void write_isf(const std::string& path, const Isf& f);
