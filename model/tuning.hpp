// tuning: the oscillator's tuning table (band, vd, vcm, f_hz; read by column name, so the
// bench's other columns - the preset vd, the measured common mode, the taps - ride along).
// vd is the control lines' measured mean over each point's count, vcm the nominal common
// mode that groups the rows: rows at the table's most common vcm are the tuning curves
// f_b(vd), piecewise linear between rows; rows at other vcm (near vd = 0) give the
// common-mode gain Kcm, each against its band's curve at its own vd.
#pragma once
#include <string>
#include <vector>

struct TuningPoint {
    int band;
    double vd, vcm, f;   // V, V, Hz
};

std::vector<TuningPoint> read_tuning(const std::string& path);

// f(vd) of one band: linear between the table's rows; never extrapolated.
struct TuningCurve {
    std::vector<double> vd, f;
    double at(double v) const;
    double slope(double v) const;   // df/dvd; at an interior row, the mean of its two segments
};

// The lock point and the gains there, from whichever bands the table holds.
struct LockFigures {
    int lock_band;               // reaches the target with the smallest |vd|
    double lock_vd;              // V
    double kv;                   // Hz/V, df/dvd at the lock point
    int kcm_band;                // band with vcm rows (the largest |Kcm| if several)
    double kcm;                  // Hz/V, df/dvcm at vd = 0, least squares
    double kcm_over_kv;          // kcm / (df/dvd at vd = 0) in kcm_band
};

struct TuningFigures {
    double f_low, f_high;        // Hz, over all bands within |vd| <= vdmax
    double band_overlap_pct;     // least over adjacent bands: overlap / larger span * 100
    double step;                 // Hz, mean f_b(0) - f_{b+1}(0)
    double span;                 // Hz, least span within |vd| <= vdmax
    double kv0;                  // Hz/V, mean df/dvd at vd = 0 over bands
    LockFigures lock;            // over all bands
    int dead_points;             // rows with f = 0 (only with allow_dead)
};

// Where each band reaches the target, by lock_point's rule (linear between the rows at the
// common vcm, the vd nearest 0 within +/-vdmax): the bands that reach it, nearest first
// (ties by band: the first is lock_point's band), and for each band that does not, the
// secant of its two outermost rows on the side that falls short (the end whose frequency
// is nearer the target), clipped to +/-vdmax. No Kcm rows needed.
struct BandVd {
    int band;
    double vd;                   // V
};
struct BandReach {
    std::vector<BandVd> reach;      // nearest vd = 0 first
    std::vector<BandVd> estimate;   // the bands that do not reach, by band
};
BandReach band_reach(const std::vector<TuningPoint>& table, double vdmax, double target);

// f of one band at vd from the table's rows at the common vcm, linear between them (never
// extrapolated): what the table gives at a point measured elsewhere (the settled check).
double table_frequency(const std::vector<TuningPoint>& table, int band, double vd);

// Lock figures alone, from a table of any bands (e.g. the lock band and its vcm rows).
LockFigures lock_point(const std::vector<TuningPoint>& table, double vdmax, double target);

TuningFigures tuning_figures(const std::vector<TuningPoint>& table, double vdmax, double target,
                             bool allow_dead);
