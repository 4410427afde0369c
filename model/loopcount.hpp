// loopcount: the counts of the co-simulated transistor loop.
//
//  - The logic's short count, read from the register port in a VCD of the loop's digital
//    nodes (ngspice `eprvcd`): at each rising edge of the logic's clock after `from`, the
//    SHORT register's valid bit and count bits as they stood just before the edge. Its
//    error is count - expected (fb_mon rising edges in 16 clk_logic cycles: 8 at lock).
//  - The first reference cycles on transistors: for cycle k (reference edge r_k, the
//    feedback edge f_k paired with it, e_k = f_k - r_k, positive when fb lags),
//      the oscillator's cycles in it = rising zero crossings of the tank in [f_k, f_k+1),
//      its correction                 dvd_k = <vd> after the pulse - <vd> before it,
//    the move of vd across the cycle's pump pulse: <vd> is vd's mean over the even number of
//    whole tank cycles that fit in `window` before min(r_k, f_k) - guard and after
//    max(r_k, f_k) + settle (the lines carry a ripple of some 20 mV at twice the
//    oscillator's frequency; such a mean cancels any harmonic of the tank's frequency or
//    the /2's). The correction
//    cancels the error when sign(dvd_k) = sign(e_k) * sign(Kv): a lagging fb (e > 0) needs a
//    faster oscillator, so vd must move the way that raises f. (Between pulses the filter
//    moves vd back as the charge on C2 spreads into C1 through R; over a whole cycle that
//    can outweigh a shrinking pulse's share, so the whole cycle's change is no measure of
//    its sign.)
#pragma once
#include "phase.hpp"
#include "wrdata.hpp"

#include <map>
#include <string>
#include <vector>

// A VCD of scalar wires: every change of each, in time order. Values 0, 1, or -1 (x or z).
struct Vcd {
    std::string path;
    double timescale = 0;                                          // s per tick
    std::map<std::string, std::vector<std::pair<double, int>>> changes;   // name -> (t s, value)

    const std::vector<std::pair<double, int>>& wire(const std::string& name) const;
    // The value a wire holds just before t (its last change strictly before t); -1 before
    // its first change.
    int before(const std::string& name, double t) const;
};

Vcd read_vcd(const std::string& path);

struct ShortCounts {
    int worst_error;        // count - expected of largest magnitude (the first such)
    int last;               // the last valid count
    size_t reads;           // clock edges with the valid bit set
    size_t changes;         // times the valid count changed value between reads
};

// bits: the count's bits, most significant first. Every read after `from` must have its
// bits known (0 or 1), and at least one must be valid.
ShortCounts short_counts(const Vcd& vcd, const std::string& clk, const std::string& valid,
                         const std::vector<std::string>& bits, double from, int expected);

struct FirstCycles {
    std::vector<int> counts;       // oscillator cycles in each feedback cycle
    std::vector<double> e;         // s, f_k - r_k
    std::vector<double> dvd;       // V, the move of vd across each cycle's pump pulse
    int count_error;               // count - n of largest magnitude (the first such)
    bool correction_ok;            // every cycle's dvd cancels its e
    double least_correction;       // V, min over k of dvd_k * sign(e_k) * sign(Kv)
};

// The first `cycles` reference cycles from the first ref edge after `from`. ref and fb
// are the detector's input edges (rising), tank the oscillator's differential rising zero
// crossings, vd the control voltage. Needs cycles + 1 paired edges within the record,
// |e_k| >= min_error for every cycle (a smaller error gives no sign to judge), each
// cycle's after-window to end before the next cycle's before-window starts, and two whole
// tank cycles at least in each window.
FirstCycles first_cycles(const std::vector<double>& ref, const std::vector<double>& fb,
                         const std::vector<double>& tank, const Signal& vd, double from,
                         size_t cycles, int n, double kv, double guard, double settle,
                         double window, double min_error);

// Mean of x over the even number of whole cycles, between the crossings in tank, that fit
// in [from, to]; fails with fewer than two.
double mean_whole_cycles(const Signal& x, const std::vector<double>& tank, double from, double to);
