// response: bandwidth and peaking of the closed loop at the lock point and at both ends of
// the half-band window the band search can leave.
//
//   H(s) = G(s) / (1 + G(s)/N),  G(s) = 2 Icp Z(s) Kv / s,
//   Z(s) = (1 + s R C1) / (s (C1 + C2h) (1 + s R C1 C2h / (C1 + C2h)))     (loop_response.hpp)
//
// Lock point: the band whose curve reaches N fref within |vd| <= vdmax (and the table) with
// the smallest |vd|, at that vd. Window: the band search keeps the band whose frequency at
// vd = 0 (lines preset) is nearest N fref, so the lock point can lie anywhere the lock band
// runs within half a step of its own f_b(0): the vd nearest 0 at which it runs at
// f_b(0) - step_dn/2 (lo) and f_b(0) + step_up/2 (hi), step_dn = f_b(0) - f_b+1(0) and
// step_up = f_b-1(0) - f_b(0) (the other one where a neighbour is missing); where the curve
// doesn't get there within reach, the end of reach on that side. Kv at each point is the
// curve's slope there (tuning.hpp). Worst bandwidth: the point with the least margin to the
// edges [bw_min, bw_max] (negative outside); worst peaking: the largest.
#pragma once
#include "loop/oscillator.hpp"
#include "loop/params.hpp"
#include "loop_response.hpp"

struct ResponsePoint {
    double vd;       // V
    double kv;       // Hz/V
    LoopFigures fig;
};

struct ResponseFigures {
    int lock_band;
    double step_dn, step_up;        // Hz
    ResponsePoint lock, lo, hi;
    int bw_worst;                   // -1 lo, 0 lock, +1 hi
    int peaking_worst;
    double bw() const;              // Hz, the worst
    double peaking() const;         // dB, the worst
};

// The third-order loop of these parameters at this Kv.
Loop loop_at(const LoopParams& p, double kv);

// The point with the least margin to [bw_min, bw_max]; the first of equal ones.
int worst_bandwidth(const double bw[3], double bw_min, double bw_max);
int worst_peaking(const double peaking[3]);

ResponseFigures response_figures(const LoopParams& p, const Tuning& t, double bw_min, double bw_max);
