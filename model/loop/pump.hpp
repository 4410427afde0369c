// pump: the differential charge pump, as seen by the half circuit.
//
//   Iup = Icp (1 + m/2),  Idn = Icp (1 - m/2)     m = (Iup - Idn) / mean, the measured mismatch
//   i = up Iup - dn Idn                           into vtp; the same out of vtn (vd = 2 v2)
//   en low (bias off): no current. Preset and the compliance ends are the filter's holds.
//   The trim code k (the logic's trim pins) scales the pump by its mirror's legs,
//     Icp(k) = Icp (8 + k) / 9,     k = 0..3
//   where Icp (icp_a) is the pump's current at code 1, the benches' default (cells/cp.spice:
//   MND 9 units, MNC 8 units, legs of 1 and 2 units).
#pragma once

constexpr int kTrimReset = 1;   // the code out of reset: the pump's current before the trim

inline double trim_scale(int code) { return (8.0 + code) / 9.0; }

struct Pump {
    double Icp;        // A per line, at trim code 1
    double mismatch;   // fraction

    double Iup(int code = kTrimReset) const { return Icp * trim_scale(code) * (1 + 0.5 * mismatch); }
    double Idn(int code = kTrimReset) const { return Icp * trim_scale(code) * (1 - 0.5 * mismatch); }
    double current(bool up, bool dn, bool en, int code = kTrimReset) const {
        if (!en) return 0;
        return (up ? Iup(code) : 0) - (dn ? Idn(code) : 0);
    }
};
