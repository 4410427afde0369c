// overlap: the detector's up/dn pulses. Over whole reference cycles (from the first to the
// last rising edge of up), the time both are high, the time up is high and the time dn is
// high, each divided by the number of cycles.
// And the bank's capacitance overlap: from a table of code, vd and the differential
// capacitance across the tank (benches/bank_cv.sp), how far the C ranges of adjacent
// codes over the control range overlap.
#pragma once
#include "wrdata.hpp"
#include <cstddef>
#include <string>
#include <vector>

struct OverlapFigures {
    double overlap;    // s per cycle, up and dn both high
    double up_width;   // s per cycle
    double dn_width;   // s per cycle
    size_t cycles;
};

OverlapFigures overlap_figures(const Signal& up, const Signal& dn, double level, double hyst);

// One row of the bank's table: code, vd = vtp - vtn (V), differential capacitance (F).
struct CapPoint {
    int code;
    double vd;
    double c;
};

// A table with the columns code, vd and c_f (others ignored); codes are whole numbers >= 0,
// capacitances finite and > 0.
std::vector<CapPoint> read_cap_table(const std::string& path);

struct CapRange {
    double c_min, c_max;   // F, over |vd| <= vdmax
    size_t points;
};

struct CapOverlapFigures {
    std::vector<CapRange> range;      // by code, 0 .. highest
    std::vector<double> pair_pct;     // pair_pct[k]: codes k and k + 1
    double band_overlap_pct;          // least of pair_pct
    int worst_low, worst_high;        // the codes of that pair (the first pair on a tie)
};

// Every code from 0 to the highest present, each with two or more rows within
// |vd| <= vdmax that include both ends, -vdmax and +vdmax.
CapOverlapFigures cap_overlap_figures(const std::vector<CapPoint>& table, double vdmax);
