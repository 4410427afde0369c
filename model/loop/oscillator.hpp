// oscillator: the VCO's frequency f(band, vd) from the corner's tuning table, and its phase.
//
//   f(band, vd) = scale * f_band(vd),  f_band the monotone cubic through the table's rows
//                 (tuning.hpp's TuningCurve, whose slope is the Kv of the loop's figures), held
//                 at the end rows beyond them: never extrapolated.
//   phase (VCO cycles) over an interval = integral of f(band, 2 v2(t)) dt, with v2(t) the line's
//   closed-form wave (filter.hpp). The interval is cut where vd crosses a row or v2 turns, so
//   that f is one segment's cubic in v2 on each piece, and each piece is cut again into parts
//   no longer than the wave's time constant; on each part the integrand (a cubic of
//   a + b t + c exp(-t / tau)) is smooth and Gauss-Legendre quadrature of 8 points integrates
//   it to rounding (the polynomial part exactly).
#pragma once
#include "loop/filter.hpp"
#include "tuning.hpp"

#include <map>
#include <string>
#include <vector>

// The tuning curves at the table's most common vcm, one per band present.
struct Tuning {
    std::map<int, TuningCurve> band;
    const TuningCurve& curve(int b) const;   // throws when the band has no curve
};

Tuning read_tuning_curves(const std::string& path);
Tuning tuning_curves(const std::vector<TuningPoint>& table);

// Every vd within the curve's rows and |vd| <= vdmax at which it runs at f.
std::vector<double> vd_crossings(const TuningCurve& c, double f, double vdmax);

// The band that runs at f with the smallest |vd| within reach, and that vd.
struct TableLock {
    int band;
    double vd;
};
TableLock table_lock(const Tuning& t, double f, double vdmax);

class Oscillator {
public:
    explicit Oscillator(Tuning tuning);

    double f(int band, double vd) const;   // Hz
    // Cycles in [0, h] with the line's wave w (vd = 2 v2).
    double cycles(int band, const LineWave& w, double h) const;
    // The first time in (0, h] at which the cycles from 0 reach n, else -1.
    double time_to_cycles(int band, const LineWave& w, double h, double n) const;

    // Bench controls: the table scaled (e.g. 1.08 for +8 %), or the frequency held at f_hz
    // whatever the control voltage (f_hz <= 0 releases it).
    void set_scale(double k) { scale_ = k; }
    double scale() const { return scale_; }
    void hold_frequency(double f_hz) { held_ = f_hz; }
    const Tuning& tuning() const { return tuning_; }
    void set_tuning(Tuning t);

private:
    Tuning tuning_;
    std::map<int, std::vector<double>> slopes_;   // each band's row slopes (TuningCurve::row_slopes)
    double scale_ = 1;
    double held_ = 0;
    // Cut times (0 and h included) between which vd stays on one segment of the curve.
    std::vector<double> pieces(const TuningCurve& c, const LineWave& w, double h) const;
    double piece_cycles(int band, const TuningCurve& c, const LineWave& w, double t0, double t1, double tm) const;
};
