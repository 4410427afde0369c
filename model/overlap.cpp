// overlap: high intervals of up and dn, and their intersection, over whole cycles.
#include "overlap.hpp"
#include "crossings.hpp"
#include "measure_error.hpp"

#include <algorithm>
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
