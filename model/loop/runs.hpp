// runs: the two event-driven runs the figures come from.
//
// Lock from reset: rst_n low from t = 0 to t_reset, then the logic's sequencer (bias settle,
// preset, band search, release) until its lock pin rises: lock_time = t(lock) - t_reset. A
// cal_fail, or no lock within t_max of reset, is an error (no figure).
//
// Phase step from preset values: the logic's pins held as the transistor loop's bench holds
// them (en, band, the trim code, no preset; the detector released 1 ns before the first reference edge);
// the lines and C1 at vd0/2 + preset_offset from vcmc (fast_start.hpp's dv: 0 unless the
// run starts on the fast modes); the reference's first rising edge at t_ref0, and the
// VCO's next fb edge placed `lead` after it at the VCO's frequency f(band, vd0 + 2 dv). With the
// step given as the first phase error (the default), the lead is found by secant steps so
// that the first error, fb - ref as measured at the detector, is the step: a lead of an
// up pulse speeds the VCO before its fb edge arrives, so e0 < lead. Then every reference
// edge is paired with the nearest fb edge (phase.hpp), as `pllmeasure phase` does.
#pragma once
#include "loop/oscillator.hpp"
#include "loop/params.hpp"
#include "phase.hpp"

#include <vector>

struct LockRun {
    double lock_time;   // s, from the end of reset to the lock pin's rising edge
    int band;           // the logic's band at lock
    double vd;          // V, at lock
};

LockRun lock_from_reset(const LoopParams& p, const Tuning& t, double t_reset, double t_max);

struct StepSetup {
    int band;
    double vd0;                 // V
    double step;                // s: the first phase error (or the lead, with step_is_lead)
    bool step_is_lead = false;
    double preset_offset = 0;   // V, dv of each half's line and C1 from vd0/2 (sign of vtp's)
    double t_stop = 850e-9;     // s
    double t_ref0 = 2e-9;       // s, the reference's first rising edge
    int trim = 1;               // the pump-current trim code the logic holds (pump.hpp)
};

struct StepRun {
    double lead;                       // s, the fb edge's placement after the first ref edge
    std::vector<PhasePair> pairs;      // e = t_fb - t_ref, s
};

StepRun step_response(const LoopParams& p, const Tuning& t, const StepSetup& s);

// The vd at which a band runs at f within its rows and |vd| <= vdmax, nearest 0.
double vd_at(const Tuning& t, int band, double f, double vdmax);
