// trim: the search's count, the logic's trim code and the loop at that code (trim.hpp).
#include "loop/trim.hpp"
#include "loop/pump.hpp"
#include "measure_error.hpp"

#include <algorithm>
#include <cmath>

namespace {

constexpr double kWindow = 512;   // SEARCH_WINDOW: counts at exactly N fref

TrimPoint trim_point(const LoopParams& p, const TrimRule& rule, const ResponsePoint& at, double f_b0, double f,
                     double bw_min, double bw_max) {
    TrimPoint tp{};
    tp.vd = at.vd;
    tp.kv = at.kv;
    const TrimCodes codes = trim_codes(rule, search_count(f_b0, f));
    tp.residual = codes.residual;
    tp.code_min = codes.min;
    tp.code_max = codes.max;
    double least = 0, most = -1;
    for (int c = tp.code_min; c <= tp.code_max; ++c) {
        LoopParams q = p;
        q.Icp = p.Icp * trim_scale(c);
        const LoopFigures fig = loop_figures(loop_at(q, at.kv));
        const double margin = std::min(fig.bw - bw_min, bw_max - fig.bw);
        if (c == tp.code_min || margin < least) { least = margin; tp.worst_bw = fig; }
        if (fig.peaking > most) { most = fig.peaking; tp.worst_peaking = fig; }
    }
    return tp;
}

}  // namespace

int TrimRule::code(int r) const {
    if (!(r0 > r1 && r1 > r2)) throw MeasureError("the trim thresholds must fall: R0 > R1 > R2");
    return r >= r0 ? 0 : r >= r1 ? 1 : r >= r2 ? 2 : 3;
}

TrimCodes trim_codes(const TrimRule& rule, double n) {
    if (!(n > 0 && std::isfinite(n))) throw MeasureError("the search's count must be positive");
    const int w = static_cast<int>(kWindow);
    // the integers within one count of n; more count, less code
    const int lo = static_cast<int>(std::ceil(n - 1 - 1e-9)), hi = static_cast<int>(std::floor(n + 1 + 1e-9));
    return {n - kWindow, rule.code(static_cast<int>(std::lround(n)) - w), rule.code(hi - w), rule.code(lo - w)};
}

double search_count(double f_b0, double f) {
    if (!(f > 0)) throw MeasureError("the lock frequency must be positive");
    return kWindow * f_b0 / f;
}

TrimFigures trim_figures(const LoopParams& p, const Tuning& t, const TrimRule& rule, double bw_min, double bw_max,
                         int scan) {
    if (scan < 2) throw MeasureError("the window's scan needs at least two points");
    TrimFigures r{};
    r.untrimmed = response_figures(p, t, bw_min, bw_max);
    const TuningCurve& c = t.curve(r.untrimmed.lock_band);
    const double f_b0 = c.at(std::min(std::max(0.0, c.vd.front()), c.vd.back()));
    r.lock = trim_point(p, rule, r.untrimmed.lock, f_b0, p.N * p.fref, bw_min, bw_max);
    r.lo = trim_point(p, rule, r.untrimmed.lo, f_b0, c.at(r.untrimmed.lo.vd), bw_min, bw_max);
    r.hi = trim_point(p, rule, r.untrimmed.hi, f_b0, c.at(r.untrimmed.hi.vd), bw_min, bw_max);
    r.bw_min_seen = std::min({r.lock.worst_bw.bw, r.lo.worst_bw.bw, r.hi.worst_bw.bw});
    r.bw_max_seen = std::max({r.lock.worst_bw.bw, r.lo.worst_bw.bw, r.hi.worst_bw.bw});
    // each point's other codes may reach further than its worst-margin one
    for (const TrimPoint* tp : {&r.lock, &r.lo, &r.hi})
        for (int code = tp->code_min; code <= tp->code_max; ++code) {
            LoopParams q = p;
            q.Icp = p.Icp * trim_scale(code);
            const double bw = loop_figures(loop_at(q, tp->kv)).bw;
            r.bw_min_seen = std::min(r.bw_min_seen, bw);
            r.bw_max_seen = std::max(r.bw_max_seen, bw);
        }
    r.peaking_max = std::max({r.lock.worst_peaking.peaking, r.lo.worst_peaking.peaking, r.hi.worst_peaking.peaking});

    // the scan: a die locking at each vd of the window, every code within one count
    r.scan_bw_min = r.scan_bw_max = -1;
    r.scan_peaking_max = 0;
    for (int k = 0; k < scan; ++k) {
        const double vd = r.untrimmed.lo.vd + (r.untrimmed.hi.vd - r.untrimmed.lo.vd) * k / (scan - 1);
        const double kv = c.slope(vd);
        if (!(kv > 0)) throw MeasureError("Kv = " + num(kv) + " Hz/V at vd = " + num(vd) + " V in the window");
        const TrimCodes codes = trim_codes(rule, search_count(f_b0, c.at(vd)));
        TrimFigures::ScanRow row{vd, kv, codes.residual, codes.min, codes.max, -1, -1};
        for (int code = row.code_min; code <= row.code_max; ++code) {
            LoopParams q = p;
            q.Icp = p.Icp * trim_scale(code);
            const LoopFigures fig = loop_figures(loop_at(q, kv));
            if (row.bw_min < 0 || fig.bw < row.bw_min) row.bw_min = fig.bw;
            row.bw_max = std::max(row.bw_max, fig.bw);
            if (r.scan_bw_min < 0 || fig.bw < r.scan_bw_min) { r.scan_bw_min = fig.bw; r.scan_vd_min = vd; }
            if (r.scan_bw_max < 0 || fig.bw > r.scan_bw_max) { r.scan_bw_max = fig.bw; r.scan_vd_max = vd; }
            r.scan_peaking_max = std::max(r.scan_peaking_max, fig.peaking);
        }
        r.scan_rows.push_back(row);
    }
    return r;
}
