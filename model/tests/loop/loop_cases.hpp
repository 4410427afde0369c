// loop_cases: inputs with known answers for the loop model's tests, written into the work dir.
#pragma once
#include "loop/oscillator.hpp"
#include "loop/params.hpp"

#include <string>
#include <vector>

// Parameters as a file's text (every name once).
std::string params_text(const LoopParams& p);
// Writes them to the work dir; returns the path.
std::string write_params(const std::string& name, const LoopParams& p);

// A table of straight tuning lines: band b runs at f3 + (3 - b) step + kv vd over the rows
// vd (vcm 0.6 V). Returns the path.
std::string write_linear_table(const std::string& name, double f3, double step, double kv,
                               const std::vector<double>& vd = {-0.7, -0.35, 0, 0.35, 0.7},
                               int first_band = 0, int last_band = 7);

// One band's curve given row by row, the others stepped from it by `step` a band.
std::string write_shaped_table(const std::string& name, const std::vector<double>& vd,
                               const std::vector<double>& f_band3, double step);

// The plan's loop at tt as the datasheet's hand table types it: Icp 22.4 uA, R 38 kohm,
// C1 18 pF, C2h 0.6 pF, N 30, fref 250 MHz, no mismatch, 150 ps overlap, vdmax 0.7 V.
LoopParams tt_params();
