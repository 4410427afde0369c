// overlap: high intervals of up and dn, and their intersection, over whole cycles; and
// the overlap of the bank's adjacent codes' capacitance ranges.
#include "overlap.hpp"
#include "crossings.hpp"
#include "measure_error.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <vector>

namespace {

struct Interval { double a, b; };

// Intervals where s is high, clipped to [w0, w1].
std::vector<Interval> high_intervals(const Signal& s, double level, double hyst, double w0, double w1) {
    const auto tr = transitions(s, level, hyst);
    std::vector<Interval> out;
    auto add = [&](double a, double b) {
        a = std::max(a, w0);
        b = std::min(b, w1);
        if (b > a) out.push_back({a, b});
    };
    if (tr.empty()) {
        if (s.x.front() > level) add(s.t.front(), s.t.back());
        return out;
    }
    // transitions alternate: a falling edge closes the interval the last rising edge
    // opened (or the one open from the start of the waveform)
    double start = s.t.front();
    for (const auto& e : tr) {
        if (e.rising) start = e.t;
        else add(start, e.t);
    }
    if (tr.back().rising) add(start, s.t.back());
    return out;
}

double total(const std::vector<Interval>& v) {
    double sum = 0;
    for (const auto& i : v) sum += i.b - i.a;
    return sum;
}

double intersection(const std::vector<Interval>& p, const std::vector<Interval>& q) {
    double sum = 0;
    size_t i = 0, j = 0;
    while (i < p.size() && j < q.size()) {
        sum += std::max(0.0, std::min(p[i].b, q[j].b) - std::max(p[i].a, q[j].a));
        if (p[i].b < q[j].b) ++i; else ++j;
    }
    return sum;
}

}  // namespace

OverlapFigures overlap_figures(const Signal& up, const Signal& dn, double level, double hyst) {
    const auto up_rise = crossings(up, level, Edge::rising, hyst);
    if (up_rise.size() < 2) throw MeasureError("fewer than two rising edges of up: no whole cycle");
    const double w0 = up_rise.front(), w1 = up_rise.back();
    OverlapFigures fig{};
    fig.cycles = up_rise.size() - 1;
    const auto u = high_intervals(up, level, hyst, w0, w1);
    const auto d = high_intervals(dn, level, hyst, w0, w1);
    const double n = static_cast<double>(fig.cycles);
    fig.overlap = intersection(u, d) / n;
    fig.up_width = total(u) / n;
    fig.dn_width = total(d) / n;
    return fig;
}

// ---- the bank's capacitance ranges

namespace {

const double kVdTol = 1e-6;   // V: a row this close to +/-vdmax is at the end

std::string code_name(int k) { return "code " + std::to_string(k); }

}  // namespace

std::vector<CapPoint> read_cap_table(const std::string& path) {
    const Table t = read_table(path);
    const auto& code = t.column("code");
    const auto& vd = t.column("vd");
    const auto& c = t.column("c_f");
    std::vector<CapPoint> out;
    for (size_t r = 0; r < t.rows(); ++r) {
        const std::string row = path + ": data row " + std::to_string(r + 1);
        if (code[r] != std::floor(code[r]) || code[r] < 0 || code[r] > 1e6)
            throw MeasureError(row + ": code " + num(code[r]) + " is not a whole number >= 0");
        if (!(c[r] > 0)) throw MeasureError(row + ": capacitance " + num(c[r]) + " F is not > 0");
        out.push_back({static_cast<int>(code[r]), vd[r], c[r]});
    }
    return out;
}

// For each pair of adjacent codes k, k + 1, with each code's C range [lo, hi] over the
// control range |vd| <= vdmax and its span hi - lo (the bridge's reach in that code):
//   overlap = min(hi_k, hi_k+1) - max(lo_k, lo_k+1)        (negative: a gap)
//   pct     = overlap / min(span_k, span_k+1) * 100
// The base is the smaller of the two spans: 100 % means the narrower code lies wholly
// inside its neighbour. band_overlap_pct is the least pct over the pairs.
CapOverlapFigures cap_overlap_figures(const std::vector<CapPoint>& table, double vdmax) {
    if (!(vdmax > 0)) throw MeasureError("--vdmax must be > 0");
    if (table.empty()) throw MeasureError("capacitance table has no rows");
    std::map<int, std::map<long long, double>> rows;   // code -> vd key -> c
    for (const auto& p : table) {
        if (std::fabs(p.vd) > vdmax + kVdTol) continue;
        auto& code = rows[p.code];
        const long long key = std::llround(p.vd / kVdTol);
        if (code.count(key)) throw MeasureError(code_name(p.code) + " has two rows at vd = " + num(p.vd) + " V");
        code[key] = p.c;
    }
    const int ncodes = rows.empty() ? 0 : rows.rbegin()->first + 1;
    if (ncodes < 2) throw MeasureError("capacitance table needs at least two codes within |vd| <= vdmax");

    CapOverlapFigures fig{};
    const long long lo_key = std::llround(-vdmax / kVdTol), hi_key = std::llround(vdmax / kVdTol);
    for (int k = 0; k < ncodes; ++k) {
        if (!rows.count(k)) throw MeasureError(code_name(k) + " has no rows within |vd| <= vdmax");
        const auto& code = rows.at(k);
        if (code.size() < 2) throw MeasureError(code_name(k) + " has fewer than two rows within |vd| <= vdmax");
        // the ends of the control range must be rows (keys within one step of +/-vdmax)
        if (std::llabs(code.begin()->first - lo_key) > 1 || std::llabs(code.rbegin()->first - hi_key) > 1)
            throw MeasureError(code_name(k) + " does not reach both ends of the control range, vd = -/+" +
                               num(vdmax) + " V");
        CapRange r{code.begin()->second, code.begin()->second, code.size()};
        for (const auto& [key, c] : code) {
            r.c_min = std::min(r.c_min, c);
            r.c_max = std::max(r.c_max, c);
        }
        if (!(r.c_max > r.c_min)) throw MeasureError(code_name(k) + ": zero capacitance span over the control range");
        fig.range.push_back(r);
    }
    for (int k = 0; k + 1 < ncodes; ++k) {
        const auto& a = fig.range[static_cast<size_t>(k)];
        const auto& b = fig.range[static_cast<size_t>(k + 1)];
        const double overlap = std::min(a.c_max, b.c_max) - std::max(a.c_min, b.c_min);
        const double base = std::min(a.c_max - a.c_min, b.c_max - b.c_min);
        const double pct = overlap / base * 100;
        fig.pair_pct.push_back(pct);
        if (k == 0 || pct < fig.band_overlap_pct) {
            fig.band_overlap_pct = pct;
            fig.worst_low = k;
            fig.worst_high = k + 1;
        }
    }
    return fig;
}
