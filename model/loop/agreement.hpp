// agreement: the model's phase-step response against the transistor loop's, edge by edge.
//
//   d_k = e_model,k - e_loop,k      for every reference edge k of the transistor loop's sequence
//   model_error_pct = 100 d_w / |e_loop,0|,   w = the k with the largest |d_k| (sign kept)
//
// Both sequences are `pllmeasure phase --dump` files (t_ref_s e_ps), starting at the step's
// first reference edge. The model's must hold at least as many edges as the loop's; each
// must have evenly spaced reference edges (within 1 %), at the same period (within 1 %).
#pragma once
#include "phase.hpp"

#include <string>
#include <vector>

struct Agreement {
    double error_pct;     // %
    double worst_diff;    // s, d_w
    size_t worst_edge;    // w (0 is the first edge)
    double step;          // s, e_loop,0
    size_t edges;         // compared
};

Agreement agreement(const std::vector<PhasePair>& loop, const std::vector<PhasePair>& model);

std::vector<PhasePair> read_phase_dump(const std::string& path);
void write_phase_dump(const std::string& path, const std::vector<PhasePair>& pairs);
