// Oscillator: f(band, vd) the monotone cubic through the rows and held at the table's ends,
// its slope the Kv of the loop's figures; the phase integral over a line wave that crosses
// rows and turns, against a fine trapezoid sum.
#include "../check.hpp"
#include "loop/oscillator.hpp"
#include "measure_error.hpp"

#include <cmath>

namespace {

// Band 3: rows at -0.7, -0.2, 0.1, 0.7 with slopes 100, 300, 150 MHz/V; band 4 flat 7.3 GHz.
Tuning shaped() {
    std::vector<TuningPoint> t = {
        {3, -0.7, 0.6, 7.40e9}, {3, -0.2, 0.6, 7.45e9}, {3, 0.1, 0.6, 7.54e9}, {3, 0.7, 0.6, 7.63e9},
        {4, -0.7, 0.6, 7.30e9}, {4, 0.7, 0.6, 7.30e9},
        {3, 0.0, 0.65, 7.51e9}};   // a common-mode row: not part of the curve
    return tuning_curves(t);
}

double fine_cycles(const Oscillator& o, int band, const LineWave& w, double h) {
    const int n = 400000;
    double sum = 0;
    for (int k = 0; k < n; ++k) {
        const double a = h * k / n, b = h * (k + 1) / n;
        sum += 0.5 * (o.f(band, 2 * w.at(a)) + o.f(band, 2 * w.at(b))) * (b - a);
    }
    return sum;
}

}  // namespace

TEST_CASE(oscillator_tuning_curve) {
    Oscillator o(shaped());
    CHECK_NEAR(o.f(3, -0.2), 7.45e9, 1e-3);
    CHECK_NEAR(o.f(3, 0.1), 7.54e9, 1e-3);   // the vcm row (7.51 GHz at vd = 0) is not used
    // between rows the cubic: within its two rows, the chord's value within a fifth of the
    // rows' difference (the chord: 7.51 and 7.585 GHz)
    CHECK(o.f(3, 0.0) > 7.45e9 && o.f(3, 0.0) < 7.54e9);
    CHECK_NEAR(o.f(3, 0.0), 7.45e9 + 0.2 * 300e6, 0.2 * 90e6);
    CHECK(o.f(3, 0.4) > 7.54e9 && o.f(3, 0.4) < 7.63e9);
    CHECK_NEAR(o.f(3, 0.4), 7.54e9 + 0.3 * 150e6, 0.2 * 90e6);
    // held at the end rows beyond them, never extrapolated
    CHECK_NEAR(o.f(3, 0.9), 7.63e9, 1e-3);
    CHECK_NEAR(o.f(3, -1.2), 7.40e9, 1e-3);
    CHECK_NEAR(o.f(4, 0.3), 7.30e9, 1e-3);
    CHECK_THROWS(o.f(5, 0));   // no such band in the table
    o.set_scale(1.08);
    CHECK_NEAR(o.f(3, -0.2), 1.08 * 7.45e9, 1e-3);
    o.hold_frequency(7.5225e9);
    CHECK_NEAR(o.f(4, 0.3), 7.5225e9, 1e-3);
    o.hold_frequency(0);
    CHECK_NEAR(o.f(4, 0.3), 1.08 * 7.30e9, 1e-3);
}

TEST_CASE(oscillator_phase_over_rows) {
    Oscillator o(shaped());
    // a line from -0.3 V (vd -0.6) rising towards +0.4 V (vd +0.8) with a 30 ns constant:
    // crosses the rows at -0.2 and 0.1 and the end at 0.7
    LineWave rise;
    rise.a = 0.4; rise.b = 0; rise.c = -0.7; rise.tau = 30e-9;
    const double h = 120e-9;
    CHECK_NEAR(o.cycles(3, rise, h), fine_cycles(o, 3, rise, h), 1e-9 * fine_cycles(o, 3, rise, h));
    // a turn: falls first, then rises (b > 0, c > 0)
    LineWave turn;
    turn.a = -0.1; turn.b = 4e6; turn.c = 0.2; turn.tau = 20e-9;
    CHECK(turn.turn() > 0 && turn.turn() < h);
    CHECK_NEAR(o.cycles(3, turn, h), fine_cycles(o, 3, turn, h), 1e-9 * fine_cycles(o, 3, turn, h));
    // the time to a count: cycles up to that time give the count back
    const double n = 0.6 * o.cycles(3, rise, h);
    const double t = o.time_to_cycles(3, rise, h, n);
    CHECK(t > 0 && t < h);
    CHECK_NEAR(o.cycles(3, rise, t), n, 1e-6);
    CHECK(o.time_to_cycles(3, rise, h, 2 * o.cycles(3, rise, h)) < 0);
    // a held line: n / f exactly
    LineWave flat;
    flat.a = 0.05;   // vd 0.1: 7.54 GHz
    CHECK_NEAR(o.time_to_cycles(3, flat, 10e-9, 30), 30 / 7.54e9, 2e-18);
}

// The model's frequency and its Kv agree: the oscillator's df/dvd (by differences) is the
// curve's slope, the Kv that the loop's response figures take (response.hpp).
TEST_CASE(oscillator_f_and_kv_agree) {
    const Tuning t = shaped();
    Oscillator o(t);
    for (double vd : {-0.5, -0.2, -0.05, 0.1, 0.3, 0.65}) {
        const double e = 1e-5;
        const double kv = (o.f(3, vd + e) - o.f(3, vd - e)) / (2 * e);
        CHECK_NEAR(kv, t.curve(3).slope(vd), 1e-4 * t.curve(3).slope(vd));
    }
    // continuous slope across a row (the chord would jump from 300 to 150 MHz/V at 0.1 V)
    CHECK_NEAR(t.curve(3).slope(0.1 - 1e-6), t.curve(3).slope(0.1 + 1e-6), 1e5);
}

TEST_CASE(oscillator_table_errors) {
    CHECK_THROWS(tuning_curves({}));
    CHECK_THROWS(tuning_curves({{3, 0.0, 0.6, 7.5e9}}));                          // one row
    CHECK_THROWS(tuning_curves({{3, 0.0, 0.6, 7.5e9}, {3, 0.0, 0.6, 7.6e9}}));    // two rows at one vd
    CHECK_THROWS(read_tuning_curves(work_dir() + "/no_such_tuning.tsv"));
}
