// tuning: the oscillator's tuning table (band, vd, vcm, f_hz; read by column name, so the
// bench's other columns - the preset vd, the measured common mode, the taps - ride along).
// vd is the control lines' measured mean over each point's count, vcm the nominal common
// mode that groups the rows: rows at the table's most common vcm are the tuning curves
// f_b(vd), a monotone cubic through the rows; rows at other vcm (near vd = 0) give the
// common-mode gain Kcm, each against its band's curve at its own vd.
#pragma once
#include <string>
#include <vector>

struct TuningPoint {
    int band;
    double vd, vcm, f;   // V, V, Hz
};

std::vector<TuningPoint> read_tuning(const std::string& path);

// f(vd) of one band: the monotone piecewise cubic through the table's rows (Fritsch and
// Carlson), never extrapolated. Between rows i and i + 1 (h = vd[i+1] - vd[i], s = (v - vd[i]) / h)
//
//   f(v) = f[i] H00(s) + h d[i] H10(s) + f[i+1] H01(s) + h d[i+1] H11(s)   (cubic Hermite)
//
// with the row slopes d (row_slopes): at an interior row the weighted harmonic mean of its
// two chords, 0 where they differ in sign (Fritsch and Butland's weights, which keep each piece
// within Fritsch and Carlson's monotone region); at an end row the three-row one-sided
// estimate, clipped to 0 or 3 chords where it would overshoot. Two rows give the chord. The
// curve is continuous in f and df/dvd, so Kv = slope(v) is the derivative of at(v): the loop
// model's oscillator integrates the same f(v) (loop/oscillator.hpp).
struct TuningCurve {
    std::vector<double> vd, f;
    double at(double v) const;      // Hz
    double slope(double v) const;   // df/dvd, Hz/V
    std::vector<double> row_slopes() const;   // d, one a row; throws with fewer than two rows
    size_t segment(double v) const;           // i with vd[i] <= v <= vd[i+1] (v within the rows)
    // The cubic of segment i with row slopes d, at v (not clipped to the segment) and its slope.
    double on_segment(const std::vector<double>& d, size_t i, double v) const;
    double slope_on_segment(const std::vector<double>& d, size_t i, double v) const;
    // The v in [v0, v1], one segment's part, at which f(v) = target (bisection: the cubic is
    // monotone on a segment); the caller has checked that f(v0) and f(v1) bracket it.
    double solve(double target, double v0, double v1) const;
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

// Where each band reaches the target, by lock_point's rule (on the curve through the rows at the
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

// Two tables of the same oscillator runs, a fresh one and a kept copy (benches/osc/CORNER.tsv,
// which the pump and loop benches read in place of making it): rows matched by band, nominal
// vcm and preset vd (vd_set), each key within 1 uV; a row of either with no partner in the
// other is missing. df_max and dvd_max: the largest |f| and |vd| difference over the matched
// rows (Hz, V). Throws on an unreadable table or one without those columns.
struct TableMatch {
    int rows = 0;        // rows of the fresh table
    int missing = 0;     // rows of either table with no partner
    double df_max = 0;   // Hz
    double dvd_max = 0;  // V
};
TableMatch compare_tables(const std::string& fresh, const std::string& kept);
