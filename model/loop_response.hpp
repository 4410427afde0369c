// loop_response: the third-order charge-pump loop, written as its transfer functions.
//   Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))   half-circuit filter
//   G(s) = diff * Icp * Z(s) * Kv / s          forward gain (Kv in Hz/V, s in rad/s)
//   H(s) = G(s) / (1 + G(s) / N)               closed loop, reference to output
// diff = 2: the differential pump drives both lines, vd = 2 Icp Z_half.
#pragma once
#include <complex>

using cplx = std::complex<double>;

struct LoopFilter {
    double R, C1, C2;   // ohm, F, F
    cplx Z(cplx s) const;
    double fz() const;    // Hz, zero 1 / (2 pi R C1)
    double fp3() const;   // Hz, third pole (C1 + C2) / (2 pi R C1 C2)
};

struct Loop {
    double Icp;    // A per line
    double Kv;     // Hz/V of vd
    double N;
    double diff;   // 2 for the differential pump
    LoopFilter lf;
    cplx G(cplx s) const;
    cplx T(cplx s) const { return G(s) / N; }           // open-loop gain around the loop
    cplx H(cplx s) const { return G(s) / (1.0 + G(s) / N); }
};

struct LoopFigures {
    double bw;        // Hz, closed-loop -3 dB of |H/N|
    double peaking;   // dB, largest |H/N|
    double fc;        // Hz, |T| = 1
    double pm;        // degrees, 180 + arg T(j 2 pi fc)
    double fz, fp3;   // Hz
};

LoopFigures loop_figures(const Loop& loop);
