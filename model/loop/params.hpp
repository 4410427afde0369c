// params: the loop's parameters at one corner, as the block benches measure them.
//
// The file is text, one `name = value` a line in SI units; `#` starts a comment; blank
// lines are skipped. Every name below must be there once, and no other name may be:
//
//   fref_hz        reference frequency                                      (250e6)
//   n              feedback division ratio N                                (30)
//   icp_a          Icp, pump current per line at the corner                 (pump/bias bench)
//   updn_mismatch  (Iup - Idn) / mean as a fraction, at the lock vd         (pump bench)
//   overlap_s      up/dn overlap at balance: the detector's reset delay     (pump bench)
//   r_ohm          filter R per line at the corner                          (filter deck)
//   c1_f           filter C1 per line                                       (filter deck)
//   c2h_f          half-circuit C2h: 2 x floating C2 + C to vss a line + bridge + wire
//   vdmax_v        the pump's control range: vd = vtp - vtn within +/- vdmax
#pragma once
#include <string>

struct LoopParams {
    double fref;       // Hz
    double N;          // whole number >= 2
    double Icp;        // A per line
    double mismatch;   // (Iup - Idn) / ((Iup + Idn) / 2)
    double overlap;    // s
    double R, C1, C2h; // ohm, F, F
    double vdmax;      // V of vd
};

LoopParams read_params(const std::string& path);

// Throws MeasureError unless every value is physical (positive where it must be, |mismatch| < 2).
void check_params(const LoopParams& p);
