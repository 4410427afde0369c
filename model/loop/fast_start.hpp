// fast_start: the preset that starts a phase step on the loop's fast modes alone.
//
// The loop linearised about lock (continuous time: the loop bandwidth is about 1/70 of
// fref), per half circuit, e = t_fb - t_ref (s), v1 on C1 and v2 on the line, both less
// their lock values, f = f0 + Kv vd with vd = 2 v2 and f0 = N fref:
//
//   de/dt     = -2 Kv v2 / f0                    (a fast VCO brings fb's edges earlier)
//   C1 dv1/dt = (v2 - v1) / R
//   C2h dv2/dt = Icp fref e - (v2 - v1) / R      (the pump's mean current into the line)
//
// The three poles are the roots of det(s I - A). In the overdamped loop one is real and
// slow, near the filter's zero 1/(R C1) (about 0.6 us here); a step e0 from a preset at
// lock excites it, and its tail outlives a 1 us settling run. The lines and C1 preset
// together at dv from their lock values (a frequency offset 2 Kv dv, held while the
// detector is: no current flows through R) give the start x0 = (e0, dv, dv), whose slow
// share is l . x0, with l the slow pole's left eigenvector (l A = p l), l = (1, a, b):
//
//   column e:   -p + b Icp fref / C2h = 0            b = p C2h / (Icp fref)
//   column v1:  -a (1/(R C1) + p) + b / (R C2h) = 0  a = b / (R C2h (1/(R C1) + p))
//
// so dv = -e0 / (a + b) leaves the slow mode out: the step then settles as the fast modes
// alone, and the mean error over the run's last cycles is the loop's static one.
#pragma once
#include "loop/params.hpp"

struct SlowMode {
    double pole;        // 1/s, the real pole of least magnitude (negative)
    double preset_per_s;   // V of the lines' and C1's preset dv (a half circuit's, less lock) per s of e0
};

// kv in Hz/V of vd at the lock point. Throws when Kv is not positive or the preset
// cannot reach the slow mode.
SlowMode slow_mode(const LoopParams& p, double kv);
