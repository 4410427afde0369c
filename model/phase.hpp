// phase: the loop's phase error, edge by edge. For each rising edge of ref, the rising fb
// edge nearest in time (within half a reference period) gives e_k = t_fb - t_ref
// (positive: fb lags). A ref edge with no fb edge within half a period is an error, unless
// that half period reaches past an end of the waveform [t_begin, t_end] (its fb edge may lie
// outside the file): then it is left out.
#pragma once
#include <cstddef>
#include <limits>
#include <vector>

struct PhasePair {
    double t_ref;   // s
    double e;       // s, t_fb - t_ref
};

std::vector<PhasePair> pair_edges(const std::vector<double>& ref, const std::vector<double>& fb,
                                  double t_begin = -std::numeric_limits<double>::infinity(),
                                  double t_end = std::numeric_limits<double>::infinity());

struct PhaseFigures {
    double phase_step;    // s, |e| at the first pair
    double lock_error;    // s, largest |e| over the last N pairs
    double final_error;   // s, mean e over the last N pairs (signed)
    size_t pairs;
};

// Needs at least last_n + 1 pairs.
PhaseFigures phase_figures(const std::vector<PhasePair>& pairs, size_t last_n);
