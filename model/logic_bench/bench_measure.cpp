// bench_measure: monitor error, false-flag episodes, the worst of a set (bench_measure.hpp).
#include "logic_bench/bench_measure.hpp"
#include "measure_error.hpp"

#include <cmath>
#include <string>

double monitor_expected_count(double vco_cycles, double N) {
    if (!(N >= 1 && std::isfinite(N))) throw MeasureError("monitor: N must be >= 1 (is " + num(N) + ")");
    if (!(vco_cycles > 0 && std::isfinite(vco_cycles)))
        throw MeasureError("monitor: the window holds no VCO cycles (" + num(vco_cycles) + ")");
    return vco_cycles / (2 * N);
}

double monitor_error_pct(double reading, double vco_cycles, double N) {
    if (!(reading >= 0 && std::isfinite(reading)))
        throw MeasureError("monitor: the reading must be a count >= 0 (is " + num(reading) + ")");
    const double expected = monitor_expected_count(vco_cycles, N);
    return 100 * (reading - expected) / expected;
}

void ClockRecord::add(double t, double vco_cycles) {
    if (!std::isfinite(t) || !std::isfinite(vco_cycles))
        throw MeasureError("clock record: a sample is not a finite number");
    if (!t_.empty() && !(t > t_.back()))
        throw MeasureError("clock record: edge at " + num(t) + " s is not after the last (" + num(t_.back()) + " s)");
    if (!cycles_.empty() && vco_cycles < cycles_.back())
        throw MeasureError("clock record: the VCO's cycle count went back at " + num(t) + " s");
    t_.push_back(t);
    cycles_.push_back(vco_cycles);
}

double ClockRecord::time(size_t k) const {
    if (k >= t_.size()) throw MeasureError("clock record: no edge " + std::to_string(k));
    return t_[k];
}

double ClockRecord::cycles_between(size_t k0, size_t k1) const {
    if (!(k0 < k1 && k1 < cycles_.size()))
        throw MeasureError("clock record: no span from edge " + std::to_string(k0) + " to " + std::to_string(k1) +
                           " (" + std::to_string(cycles_.size()) + " edges)");
    return cycles_[k1] - cycles_[k0];
}

double ClockRecord::window_cycles(size_t k_seen, size_t window, size_t lag) const {
    if (window == 0) throw MeasureError("clock record: an empty window");
    if (k_seen < lag + window)
        throw MeasureError("clock record: the window starts before the record (edge " + std::to_string(k_seen) + ")");
    const size_t k_end = k_seen - lag;
    return cycles_between(k_end - window, k_end);
}

void FlagCounter::add(double t, bool lock, bool flag) {
    if (!std::isfinite(t)) throw MeasureError("flag count: a sample's time is not a finite number");
    if (samples_ > 0 && t < t_last_)
        throw MeasureError("flag count: sample at " + num(t) + " s comes before the last (" + num(t_last_) + " s)");
    const bool both = lock && flag;
    if (both && !both_) ++episodes_;
    both_ = both;
    t_last_ = t;
    ++samples_;
}

void Worst::add(double v) {
    if (!std::isfinite(v)) throw MeasureError("worst: a value is not a finite number");
    if (n_ == 0 || std::fabs(v) > std::fabs(worst_)) worst_ = v;
    ++n_;
}

double Worst::value() const {
    if (n_ == 0) throw MeasureError("worst: no value was measured");
    return worst_;
}
