// phase: pairing of reference and feedback edges, and the lock figures.
#include "phase.hpp"
#include "measure_error.hpp"

#include <algorithm>
#include <cmath>
#include <string>

std::vector<PhasePair> pair_edges(const std::vector<double>& ref, const std::vector<double>& fb,
                                  double t_begin, double t_end) {
    if (ref.size() < 2) throw MeasureError("fewer than two ref edges");
    if (fb.empty()) throw MeasureError("no fb edges");
    const double t_ref = (ref.back() - ref.front()) / static_cast<double>(ref.size() - 1);
    std::vector<PhasePair> pairs;
    for (double tr : ref) {
        // nearest fb edge: the first at or after tr, or the one before it
        auto it = std::lower_bound(fb.begin(), fb.end(), tr);
        double best = (it == fb.end()) ? fb.back() : *it;
        if (it != fb.begin() && std::fabs(*(it - 1) - tr) < std::fabs(best - tr)) best = *(it - 1);
        const double e = best - tr;
        if (std::fabs(e) > 0.5 * t_ref) {
            if (tr - 0.5 * t_ref < t_begin || tr + 0.5 * t_ref > t_end) continue;
            throw MeasureError("no fb edge within half a reference period of the ref edge at t = " +
                               num(tr) + " s");
        }
        pairs.push_back({tr, e});
    }
    if (pairs.empty()) throw MeasureError("no ref edge paired with an fb edge");
    return pairs;
}

PhaseFigures phase_figures(const std::vector<PhasePair>& pairs, size_t last_n) {
    if (last_n < 1) throw MeasureError("--last must be at least 1");
    if (pairs.size() < last_n + 1)
        throw MeasureError("only " + std::to_string(pairs.size()) + " edge pairs; need " +
                           std::to_string(last_n + 1) + " (--last " + std::to_string(last_n) + " + 1)");
    PhaseFigures f{};
    f.pairs = pairs.size();
    f.phase_step = std::fabs(pairs.front().e);
    double worst = 0, sum = 0;
    for (size_t k = pairs.size() - last_n; k < pairs.size(); ++k) {
        worst = std::max(worst, std::fabs(pairs[k].e));
        sum += pairs[k].e;
    }
    f.lock_error = worst;
    f.final_error = sum / static_cast<double>(last_n);
    return f;
}
