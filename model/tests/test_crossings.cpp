// Crossings and frequency: a sine and a clock of known frequency, rise against fall,
// hysteresis against chatter.
#include "check.hpp"
#include "crossings.hpp"
#include "measure_error.hpp"
#include "signals.hpp"

#include <cmath>

namespace {
const double kPi = 3.14159265358979323846;
}

// 7.5 GHz sine, 50 samples a cycle: reads 7.5 GHz, not 3.75 or 15.
TEST_CASE(freq_sine_7g5) {
    const double f = 7.5e9;
    const auto t = uniform_times(1 / f / 50, 20e-9);
    const std::string path = work_path("sine_7g5.txt");
    write_wrdata(path, {"v(outp)", "v(outn)"},
                 {[&](double x) { return 0.6 + 0.4 * std::sin(2 * kPi * f * x + 0.3); },
                  [&](double x) { return 0.6 - 0.4 * std::sin(2 * kPi * f * x + 0.3); }},
                 t);
    std::string out, err;
    CHECK(run_pllmeasure({"freq", path, "--col", "v(outp)", "--minus", "v(outn)", "--level", "0"}, out, err) == 0);
    CHECK_NEAR(figure(out, "freq_ghz"), 7.5, 0.001);
    CHECK_NEAR(figure(out, "freq_hz"), 7.5e9, 1e6);
    CHECK_NEAR(figure(out, "period_ps"), 133.333, 0.02);
    CHECK(figure(out, "cycles") >= 148);
    // single-ended at its own common mode gives the same
    CHECK(run_pllmeasure({"freq", path, "--col", "v(outp)", "--level", "0.6"}, out, err) == 0);
    CHECK_NEAR(figure(out, "freq_ghz"), 7.5, 0.001);
}

// 250 MHz clock with 40 ps edges, on uneven time steps.
TEST_CASE(freq_clock_250m_uneven_steps) {
    const auto t = jittered_times(10e-12, 40e-9, 7);
    const std::string path = work_path("clock_250m.txt");
    write_wrdata(path, {"v(ref)"}, {clock_wave(4e-9, 0.5e-9, 40e-12, 0, 1.2)}, t);
    std::string out, err;
    CHECK(run_pllmeasure({"freq", path, "--col", "v(ref)", "--level", "0.6"}, out, err) == 0);
    CHECK_NEAR(figure(out, "freq_hz"), 250e6, 1);
    CHECK_NEAR(figure(out, "period_ps"), 4000, 1e-3);
    CHECK_NEAR(figure(out, "cycles"), 9, 0);
    // a window of whole periods: edges at 4.52, 8.52, ..., 16.52 ns
    CHECK(run_pllmeasure({"freq", path, "--col", "v(ref)", "--level", "0.6", "--from", "4e-9", "--to", "17e-9"},
                         out, err) == 0);
    CHECK_NEAR(figure(out, "cycles"), 3, 0);
}

// Rising and falling edges are where they were drawn, and not swapped.
TEST_CASE(edges_rise_against_fall) {
    const double T = 4e-9, t0 = 1e-9, tr = 40e-12, duty = 0.3;
    const auto t = uniform_times(2e-12, 13e-9);
    const std::string path = work_path("edges.txt");
    write_wrdata(path, {"v(xdut.up)"}, {clock_wave(T, t0, tr, 0, 1.2, duty)}, t);
    std::string out, err;
    CHECK(run_pllmeasure({"edges", path, "--col", "v(xdut.up)", "--level", "0.6"}, out, err) == 0);
    const auto rise = figures(out, "edge");
    CHECK(rise.size() == 3);
    for (size_t k = 0; k < rise.size(); ++k) CHECK_NEAR(rise[k], t0 + k * T + tr / 2, 1e-15);
    CHECK(run_pllmeasure({"edges", path, "--col", "v(xdut.up)", "--level", "0.6", "--fall"}, out, err) == 0);
    const auto fall = figures(out, "edge");
    CHECK(fall.size() == 3);
    for (size_t k = 0; k < fall.size(); ++k) CHECK_NEAR(fall[k], t0 + k * T + duty * T + tr / 2, 1e-15);
}

// Ripple of +/- 50 mV at 40 GHz, faster than the 400 ps edges, chatters around the level on
// every edge: hysteresis of 100 mV counts one crossing an edge (the last pass of the level
// before level + hyst); without hysteresis the chatter counts.
TEST_CASE(hysteresis_against_chatter) {
    const double T = 4e-9;
    const auto clean = clock_wave(T, 1e-9, 400e-12, 0, 1.2);
    const Waveform noisy = [&](double x) {
        return clean(x) + 0.05 * std::sin(2 * kPi * 40e9 * x);   // ripple, 25 ps period
    };
    Signal s;
    s.t = uniform_times(1e-12, 20e-9);
    for (double x : s.t) s.x.push_back(noisy(x));
    const auto with = crossings(s, 0.6, Edge::rising, 0.1);
    CHECK(with.size() == 5);
    for (size_t k = 0; k < with.size(); ++k) CHECK_NEAR(with[k], 1e-9 + k * T + 200e-12, 25e-12);
    CHECK(crossings(s, 0.6, Edge::rising, 0).size() > 5);
    CHECK(crossings(s, 0.6, Edge::falling, 0.1).size() == 5);
    // alternation: rise, fall, rise, ...
    const auto tr = transitions(s, 0.6, 0.1);
    for (size_t k = 1; k < tr.size(); ++k) CHECK(tr[k].rising != tr[k - 1].rising);
}

// A waveform that starts above the level has no rising edge at t = 0.
TEST_CASE(no_edge_at_start) {
    Signal s;
    s.t = uniform_times(1e-12, 10e-9);
    const auto w = clock_wave(4e-9, 2e-9, 40e-12, 0, 1.2);
    for (double x : s.t) s.x.push_back(1.2 - w(x));   // high at t = 0, falls at 2 ns
    const auto rise = crossings(s, 0.6, Edge::rising, 0);
    CHECK(rise.size() == 2);
    CHECK_NEAR(rise.front(), 4.02e-9, 1e-15);
    CHECK_NEAR(crossings(s, 0.6, Edge::falling, 0).front(), 2.02e-9, 1e-15);
}

// Time-weighted mean on uneven steps: a sine over whole periods plus a known offset.
TEST_CASE(time_mean_known) {
    Signal s;
    s.t = jittered_times(3e-12, 8e-9, 3);
    for (double x : s.t) s.x.push_back(0.25 + 0.5 * std::sin(2 * kPi * 250e6 * x));
    CHECK_NEAR(time_mean(s, 0, 8e-9), 0.25, 1e-5);
    CHECK_NEAR(time_mean(s, 0, 2e-9), 0.25 + 0.5 * 2 / kPi, 1e-5);   // the positive half period
    CHECK_THROWS(time_mean(s, 2e-9, 1e-9));
    CHECK_THROWS(time_mean(s, 0, 1e-6));
}
