// pump: the differential charge pump, as seen by the half circuit.
//
//   Iup = Icp (1 + m/2),  Idn = Icp (1 - m/2)     m = (Iup - Idn) / mean, the measured mismatch
//   i = up Iup - dn Idn                           into vtp; the same out of vtn (vd = 2 v2)
//   en low (bias off): no current. Preset and the compliance ends are the filter's holds.
#pragma once

struct Pump {
    double Icp;        // A per line
    double mismatch;   // fraction

    double Iup() const { return Icp * (1 + 0.5 * mismatch); }
    double Idn() const { return Icp * (1 - 0.5 * mismatch); }
    double current(bool up, bool dn, bool en) const {
        if (!en) return 0;
        return (up ? Iup() : 0) - (dn ? Idn() : 0);
    }
};
