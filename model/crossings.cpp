// crossings: interpolated level crossings with hysteresis, and time-weighted means.
#include "crossings.hpp"
#include "measure_error.hpp"

#include <algorithm>

namespace {

// Time at which the segment (t0, x0)-(t1, x1) crosses level.
double cross_time(double t0, double x0, double t1, double x1, double level) {
    return t0 + (level - x0) / (x1 - x0) * (t1 - t0);
}

}  // namespace

std::vector<Transition> transitions(const Signal& s, double level, double hyst) {
    if (!(hyst >= 0)) throw MeasureError("hysteresis must be >= 0");
    const double lo = level - hyst, hi = level + hyst;
    enum class State { unknown, low, high } state = State::unknown;
    double last_up = 0, last_down = 0;   // latest crossings of level itself
    std::vector<Transition> out;
    for (size_t i = 0; i < s.x.size(); ++i) {
        const double x = s.x[i];
        if (i > 0) {
            const double xp = s.x[i - 1];
            if (xp < level && x >= level) last_up = cross_time(s.t[i - 1], xp, s.t[i], x, level);
            if (xp >= level && x < level) last_down = cross_time(s.t[i - 1], xp, s.t[i], x, level);
        }
        if (x >= hi && state != State::high) {
            if (state == State::low) out.push_back({last_up, true});
            state = State::high;
        } else if (x < lo && state != State::low) {
            if (state == State::high) out.push_back({last_down, false});
            state = State::low;
        }
    }
    return out;
}

std::vector<double> crossings(const Signal& s, double level, Edge edge, double hyst) {
    std::vector<double> out;
    for (const auto& tr : transitions(s, level, hyst))
        if (tr.rising == (edge == Edge::rising)) out.push_back(tr.t);
    return out;
}

std::vector<double> within(const std::vector<double>& edges, double from, double to) {
    std::vector<double> out;
    for (double t : edges)
        if (t >= from && t <= to) out.push_back(t);
    return out;
}

double value_at(const Signal& s, double t) {
    if (t < s.t.front() || t > s.t.back()) throw MeasureError("time outside the waveform");
    size_t i = static_cast<size_t>(std::upper_bound(s.t.begin(), s.t.end(), t) - s.t.begin());
    if (i >= s.t.size()) return s.x.back();
    if (i == 0) return s.x.front();
    const double t0 = s.t[i - 1], t1 = s.t[i];
    if (t1 == t0) return s.x[i];
    return s.x[i - 1] + (s.x[i] - s.x[i - 1]) * (t - t0) / (t1 - t0);
}

double time_mean(const Signal& s, double from, double to) {
    if (!(to > from)) throw MeasureError("window is empty: --to must exceed --from");
    if (from < s.t.front() || to > s.t.back())
        throw MeasureError("window lies outside the waveform's time span");
    double area = 0;
    double ta = from, xa = value_at(s, from);
    for (size_t i = 0; i < s.t.size(); ++i) {
        if (s.t[i] <= from) continue;
        if (s.t[i] >= to) break;
        area += 0.5 * (xa + s.x[i]) * (s.t[i] - ta);
        ta = s.t[i];
        xa = s.x[i];
    }
    area += 0.5 * (xa + value_at(s, to)) * (to - ta);
    return area / (to - from);
}
