// edge_noise: the timing noise of a chain of switching stages (the reference buffer, the
// feedback dividers) from .noise at frozen switching points, as the phase density that
// `pllmodel jitter` takes for its `ref` and `div` sources. An ESTIMATE: ngspice has no
// periodic noise analysis, so each stage is taken at the one operating point it has as its
// output crosses mid-swing (benches/ref_noise.sp, benches/div_noise.sp).
//
// One stage: its output node, with capacitance C, is charged at the edge by a current
// I = C slew; the bench gives I (the DC current the frozen output takes), the slew (V/s)
// and the swing (V), and the one-sided density S_i(f) (A^2/Hz) of the noise current that
// the frozen output takes. The noise current adds to I for the edge's window, the time the
// output takes from its rail to the crossing:
//   t_w = (swing / 2) / slew
// and integrates on C: the crossing voltage moves by dv = (1/C) int_window i_n dt, whose
// density is
//   S_v(f) = S_i(f) (t_w / C)^2 sinc^2(pi f t_w),   C = I / slew,  sinc(x) = sin(x) / x
// (noise slow against t_w moves the crossing by i_n t_w / C; white noise gives the
// variance S_i t_w / (2 C^2)). The edge moves by dv / slew:
//   S_t(f) = S_v(f) / slew^2                                        s^2/Hz
// The stages of a chain that has no retiming add, each edge's noise independent:
//   S_t = sum over stages.
//
// The chain's output edge is used once a reference period (fref): the edge times are a
// sequence sampled at fref, whose one-sided density on [0, fref/2] is the continuous one
// with every band above fref/2 folded onto it:
//   S_ts(f) = S_t(f) + F,   F = (2 / fref) int_{fref/2}^inf S_t(f') df'
// (exact for the white part, F a flat floor; the flicker part lies below fref/2 and stays
// where it is). Above fref/2 the sampled density repeats; the written file holds its value
// at fref/2 (the loop's band, 10 kHz to 100 MHz, ends below 125 MHz). The integral runs on
// the stage's grid, log-log between its points, the sinc exact, 1000 points a decade, and
// above the grid's last point f_n on S_i(f_n) flat, with sinc^2 at its mean 1 / (2 (pi f
// t_w)^2): the tail S_i(f_n) / I^2 / (2 pi^2 f_n).
// The phase at the reference: phi = 2 pi fref t, so
//   S_phi(f) = (2 pi fref)^2 S_ts(f)                                rad^2/Hz at fref
// the unit of `pllmodel jitter`'s ref and div sources. A white stage alone gives
// S_phi = 8 pi^2 fref sigma_t^2, sigma_t^2 = S_i t_w / (2 I^2) its edge's variance.
#pragma once
#include "loop/noise.hpp"

#include <string>
#include <vector>

struct EdgeStage {
    std::string name;
    Spectrum s_i;    // the frozen output's noise current, A^2/Hz one-sided
    double i_edge;   // A, the current that charges the output at the edge (> 0)
    double slew;     // V/s at the crossing (> 0)
    double swing;    // V, rail to rail of the output (> 0)
};

// Throws MeasureError unless I, slew and swing are finite and > 0 and S_i is a density.
void check_stage(const EdgeStage& s);

double edge_window(const EdgeStage& s);                 // t_w = swing / (2 slew), s
double edge_cap(const EdgeStage& s);                    // C = I / slew, F
double edge_voltage_psd(const EdgeStage& s, double f);  // S_v(f), V^2/Hz
double edge_time_psd(const EdgeStage& s, double f);     // S_t(f) = S_v / slew^2, s^2/Hz

// int_fa^inf S_t(f) df of one stage (the tail above its grid as above), s^2; fa inside
// the grid.
double edge_time_integral(const EdgeStage& s, double fa);

struct EdgeChain {
    double fref;                     // Hz, the rate the chain's output edge is used at
    std::vector<EdgeStage> stages;   // at least one, names distinct
};

void check_chain(const EdgeChain& c);

// The folded floor F of the chain, s^2/Hz.
double folded_floor(const EdgeChain& c);
// S_phi(f) at fref, rad^2/Hz (every stage's grid must cover min(f, fref/2)).
double chain_phase_psd(const EdgeChain& c, double f);
// The chain's output edge's rms timing noise from fa up (the sampled density over
// [fa, fref/2]), s; and one stage's.
double chain_edge_jitter(const EdgeChain& c, double fa);
double stage_edge_jitter(const EdgeStage& s, double fa);

// The stage table the decks write: a header line `stage file i_a slew_v_per_s swing_v`,
// then one row a stage (FILE relative to the table's folder, an `f_hz psd` density);
// blank lines and lines starting with # are skipped. Throws on a missing or garbled table,
// a missing column, an unreadable density, a stage named twice, or no stage.
EdgeChain read_stage_table(const std::string& path, double fref);

// The chain's S_phi in `pllmodel jitter`'s source format (`f_hz psd`), 20 points a decade
// from fa to fb.
void write_phase_psd(const EdgeChain& c, const std::string& path, double fa, double fb);
