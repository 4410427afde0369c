// trim: the pump-current trim that the logic sets from the band search's count (page
// "Pump-current trim"), and the loop's figures with it at the lock point and both ends of
// the half-band window (response.hpp).
//
//   count      n = W f_b(0) / f_lock             W = 512: both edges of fb_mon = f / 120
//                                                over W cycles of clk_logic = fref / 2
//   residual   r = n - W                         f_lock = N fref sits where the loop locks
//   read       an integer within one count of n  (fb_window_count: +/-1)
//   code       0 if r >= R0, 1 if r >= R1, 2 if r >= R2, else 3      (pll_logic_pkg)
//   pump       Icp(code) = Icp (8 + code) / 9                        (pump.hpp)
//
// A point of the window stands for the die whose N fref falls there: its count is that of
// the lock band at vd = 0 against the point's own frequency, and its loop runs at the point's
// Kv with the pump at each code that any count read within one of n gives. Since the code
// steps inside the window, the window is also scanned at `scan` points evenly in vd from its
// low end to its high end (each a die locking there), every code within one count of each.
#pragma once
#include "loop/oscillator.hpp"
#include "loop/params.hpp"
#include "loop/response.hpp"

#include <vector>

struct TrimRule {
    int r0 = -1, r1 = -3, r2 = -6;   // pll_logic_pkg's TRIM_R0..TRIM_R2 (keep them alike)
    int code(int residual) const;
};

// The code of one count n (not rounded): `nearest` for the count n rounds to (the code a
// bench that stands for one die holds), `min` and `max` over the counts within one of n
// (what the logic's count may read).
struct TrimCodes { double residual; int nearest, min, max; };
TrimCodes trim_codes(const TrimRule& rule, double n);

struct TrimPoint {
    double vd, kv;         // V, Hz/V
    double residual;       // counts, n - W (not rounded)
    int code_min, code_max;   // the codes of the counts within one of n
    LoopFigures worst_bw;     // the code whose bandwidth has the least margin
    LoopFigures worst_peaking;
};

struct TrimFigures {
    ResponseFigures untrimmed;    // the pump at code 1 (response_figures)
    TrimPoint lock, lo, hi;
    double bw_min_seen, bw_max_seen, peaking_max;   // over the points and their codes
    double scan_bw_min, scan_bw_max, scan_peaking_max;   // over the scan and its codes
    double scan_vd_min, scan_vd_max;   // V, where the scan's least and most bandwidth fell
    struct ScanRow { double vd, kv, residual; int code_min, code_max; double bw_min, bw_max; };
    std::vector<ScanRow> scan_rows;
};

// n for the lock band's f_b(0) against f (W = 512).
double search_count(double f_b0, double f);

TrimFigures trim_figures(const LoopParams& p, const Tuning& t, const TrimRule& rule, double bw_min, double bw_max,
                         int scan = 41);
