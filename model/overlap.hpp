// overlap: the detector's up/dn pulses. Over whole reference cycles (from the first to the
// last rising edge of up), the time both are high, the time up is high and the time dn is
// high, each divided by the number of cycles.
#pragma once
#include "wrdata.hpp"
#include <cstddef>

struct OverlapFigures {
    double overlap;    // s per cycle, up and dn both high
    double up_width;   // s per cycle
    double dn_width;   // s per cycle
    size_t cycles;
};

OverlapFigures overlap_figures(const Signal& up, const Signal& dn, double level, double hyst);
