// bench_measure: the logic bench's own measurement code, each figure as its equation.
//
// Monitor error. The monitor counts fb_mon's edges, both, over its window; fb_mon is the VCO
// divided by 4N, so it has an edge every 2N VCO cycles, and a window in which the VCO runs
// `cycles` cycles (its true mean frequency times the window's span) holds
//     expected = cycles / (2N)                        edges,
//     monitor_error_pct = 100 (reading - expected) / expected.
// At 7.5 GHz a window of 2048 clk_logic cycles (16.384 us) holds 122 880 VCO cycles: 2048.
//
// The window's VCO cycles come from a record of the model's VCO cycle count at every
// clk_logic rising edge (ClockRecord); the window is the W clk_logic cycles that end a fixed
// number of edges before the reading is seen in rdata (the handover, see logic_run.hpp).
//
// False flags: an episode is a stretch of samples in which lock and mon_flag are both high;
// FlagCounter counts the episodes' starts over samples taken in time order.
//
// Worst: the value of largest magnitude with its sign (the first of equal magnitudes).
//
// Every function throws MeasureError on input it can't measure: no cycles, N < 1, a
// negative reading, samples out of time order, a window outside the record, no value.
#pragma once
#include <cstddef>
#include <vector>

double monitor_expected_count(double vco_cycles, double N);
double monitor_error_pct(double reading, double vco_cycles, double N);

class ClockRecord {
public:
    void add(double t, double vco_cycles);     // one clk_logic rising edge, in time order
    size_t edges() const { return t_.size(); }
    double time(size_t k) const;
    // VCO cycles between edges k0 and k1 (k0 < k1).
    double cycles_between(size_t k0, size_t k1) const;
    // VCO cycles over the `window` clk_logic cycles that end `lag` edges before edge k_seen.
    double window_cycles(size_t k_seen, size_t window, size_t lag) const;

private:
    std::vector<double> t_, cycles_;
};

class FlagCounter {
public:
    void add(double t, bool lock, bool flag);  // one sample of the pins, in time order
    int episodes() const { return episodes_; }
    size_t samples() const { return samples_; }

private:
    double t_last_ = 0;
    size_t samples_ = 0;
    bool both_ = false;
    int episodes_ = 0;
};

class Worst {
public:
    void add(double v);
    bool empty() const { return n_ == 0; }
    size_t count() const { return n_; }
    double value() const;                      // throws when empty

private:
    double worst_ = 0;
    size_t n_ = 0;
};
