// crossings: level crossings of a sampled waveform, by linear interpolation between
// samples, with hysteresis: a rising crossing of `level` counts only after the signal has
// been below level - hyst, and is confirmed when it reaches level + hyst (falling: the
// mirror). Crossings therefore alternate rise, fall, rise, ...
#pragma once
#include "wrdata.hpp"
#include <vector>

struct Transition {
    double t;     // s, where x crosses level (interpolated)
    bool rising;
};

std::vector<Transition> transitions(const Signal& s, double level, double hyst);

enum class Edge { rising, falling };
std::vector<double> crossings(const Signal& s, double level, Edge edge, double hyst);

// Edges restricted to from <= t <= to.
std::vector<double> within(const std::vector<double>& edges, double from, double to);

// x at time t by linear interpolation; t must lie within the samples.
double value_at(const Signal& s, double t);

// Time-weighted mean of x over [from, to] (trapezoids of the linear interpolant).
double time_mean(const Signal& s, double from, double to);
