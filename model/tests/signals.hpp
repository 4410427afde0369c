// signals: waveforms with known answers, and writers of wrdata files and tuning tables.
#pragma once
#include "cli.hpp"

#include <functional>
#include <ostream>
#include <string>
#include <vector>

using Waveform = std::function<double(double)>;   // x(t)

// A trapezoid clock: low vlo, high vhi, period T, first rising edge starting at t0,
// linear edges of tr, high for duty*T (from the start of the rise to the start of the fall).
Waveform clock_wave(double T, double t0, double tr, double vlo, double vhi, double duty = 0.5);

// Samples of several waveforms at times t; written as `time name1 name2 ...` rows.
void write_wrdata(const std::string& path, const std::vector<std::string>& names,
                  const std::vector<Waveform>& waves, const std::vector<double>& t);

// Uniform times 0, dt, ..., up to tend.
std::vector<double> uniform_times(double dt, double tend);

// Times with steps drawn uniformly from [0.5 dt, 1.5 dt], fixed seed.
std::vector<double> jittered_times(double dt, double tend, unsigned seed);

// Writes a text file as given.
void write_text(const std::string& path, const std::string& text);

// A command's main as a function of its words (cli.hpp): status, figures to out, errors to err.
using MainFunction = std::function<int(const std::vector<std::string>&, std::ostream&, std::ostream&)>;

// Runs a command's main in-process: returns the status; out/err collect the text.
int run_main(const MainFunction& main, const std::vector<std::string>& args, std::string& out,
             std::string& err);
inline int run_pllmeasure(const std::vector<std::string>& args, std::string& out, std::string& err) {
    return run_main(pllmeasure_main, args, out, err);
}
inline int run_loopcalc(const std::vector<std::string>& args, std::string& out, std::string& err) {
    return run_main(loopcalc_main, args, out, err);
}

// The number printed as `name = number` in out; NaN when absent.
double figure(const std::string& out, const std::string& name);
// Every number printed under name, in order.
std::vector<double> figures(const std::string& out, const std::string& name);

std::string work_path(const std::string& file);
