// Spur: a known FM ripple gives a known sideband; the worst harmonic either way; Kcm's
// share; the window of whole periods; uneven time steps.
#include "check.hpp"
#include "measure_error.hpp"
#include "signals.hpp"
#include "spur.hpp"

#include <cmath>

namespace {

const double kPi = 3.14159265358979323846;
const double kFref = 250e6;

// vtp, vtn about 0.6 V: differential ripple amplitudes ad[k-1] and common ac[k-1] at k*fref.
struct Lines { std::vector<double> t, p, n; };
Lines ripple_lines(const std::vector<double>& ad, const std::vector<double>& ac, std::vector<double> t) {
    Lines l;
    l.t = t;
    for (double x : t) {
        double vd = 0, vc = 0.6;
        for (size_t k = 0; k < ad.size(); ++k) vd += ad[k] * std::sin(2 * kPi * (k + 1) * kFref * x + 0.4 * k);
        for (size_t k = 0; k < ac.size(); ++k) vc += ac[k] * std::cos(2 * kPi * (k + 1) * kFref * x + 0.1 * k);
        l.p.push_back(vc + vd / 2);
        l.n.push_back(vc - vd / 2);
    }
    return l;
}

double dbc(double df, int k) { return 20 * std::log10(df / (2 * k * kFref)); }

}  // namespace

// 1 mV differential ripple at 250 MHz, Kv 200 MHz/V: 20 log10(0.2e6 / 5e8) = -68.0 dBc.
TEST_CASE(spur_known_fm_ripple) {
    const auto l = ripple_lines({1e-3}, {}, uniform_times(5e-12, 40e-9));
    const std::string path = work_path("spur_1mv.txt");
    write_wrdata(path, {"v(vtp)", "v(vtn)"},
                 {[&](double x) { return 0.6 + 0.5e-3 * std::sin(2 * kPi * kFref * x); },
                  [&](double x) { return 0.6 - 0.5e-3 * std::sin(2 * kPi * kFref * x); }},
                 uniform_times(5e-12, 40e-9));
    std::string out, err;
    CHECK(run_pllmeasure({"spur", path, "--p", "v(vtp)", "--n", "v(vtn)", "--kv", "200e6", "--kcm", "0",
                          "--fref", "250e6"}, out, err) == 0);
    CHECK_NEAR(figure(out, "ref_spur_dbc"), -67.96, 0.01);
    CHECK_NEAR(figure(out, "vd_ripple_mv"), 1.0, 1e-4);
    CHECK_NEAR(figure(out, "vc_ripple_mv"), 0.0, 1e-6);
    CHECK_NEAR(figure(out, "periods"), 10, 0);
    CHECK(figure(out, "spur_h2_dbc") < -150);
    CHECK_NEAR(figure(out, "spur_worst_dbc"), figure(out, "ref_spur_dbc"), 1e-9);
    const auto f = spur_figures(l.t, l.p, l.n, 200e6, 0, kFref, 0);
    CHECK_NEAR(f.dbc[0], dbc(0.2e6, 1), 0.001);
}

// The worst sideband at k = 1, then at k = 5.
TEST_CASE(spur_worst_either_end) {
    const auto t = uniform_times(4e-12, 40e-9);
    auto l = ripple_lines({2e-3, 0.1e-3, 0.1e-3, 0.1e-3, 0.1e-3}, {}, t);
    auto f = spur_figures(l.t, l.p, l.n, 200e6, 0, kFref, 0);
    CHECK(f.worst_k == 1);
    CHECK_NEAR(f.worst_dbc, dbc(200e6 * 2e-3, 1), 0.01);
    l = ripple_lines({0.1e-3, 0.1e-3, 0.1e-3, 0.1e-3, 20e-3}, {}, t);
    f = spur_figures(l.t, l.p, l.n, 200e6, 0, kFref, 0);
    CHECK(f.worst_k == 5);
    CHECK_NEAR(f.worst_dbc, dbc(200e6 * 20e-3, 5), 0.01);
    CHECK_NEAR(f.dbc[2], dbc(200e6 * 0.1e-3, 3), 0.01);
}

// Common-mode ripple through Kcm adds its magnitude: 1 mV at 10 MHz/V plus 1 mV at 200 MHz/V.
TEST_CASE(spur_kcm_share) {
    const auto t = uniform_times(4e-12, 20e-9);
    auto l = ripple_lines({}, {1e-3}, t);
    auto f = spur_figures(l.t, l.p, l.n, 200e6, 10e6, kFref, 0);
    CHECK_NEAR(f.dbc[0], dbc(10e3, 1), 0.01);
    CHECK_NEAR(f.vc_ripple, 1e-3, 1e-7);
    f = spur_figures(l.t, l.p, l.n, 200e6, -10e6, kFref, 0);   // a bound: the sign of Kcm doesn't matter
    CHECK_NEAR(f.dbc[0], dbc(10e3, 1), 0.01);
    l = ripple_lines({1e-3}, {1e-3}, t);
    f = spur_figures(l.t, l.p, l.n, 200e6, 10e6, kFref, 0);
    CHECK_NEAR(f.dbc[0], dbc(210e3, 1), 0.01);
}

// --from and a span that is not whole periods: the largest whole number after --from.
TEST_CASE(spur_whole_periods_uneven_steps) {
    const auto t = jittered_times(3e-12, 41.3e-9, 11);
    const auto l = ripple_lines({1e-3}, {}, t);
    const auto f = spur_figures(l.t, l.p, l.n, 200e6, 0, kFref, 2.2e-9);
    CHECK(f.periods == 9);   // (41.3 - 2.2) / 4 = 9.8
    CHECK_NEAR(f.dbc[0], -67.96, 0.01);
    CHECK_NEAR(f.vd_ripple, 1e-3, 1e-6);
    CHECK_THROWS(spur_figures(l.t, l.p, l.n, 200e6, 0, kFref, 39e-9));   // less than one period
}

// A step-like ripple (pump pulses through R): the first harmonic of a 200 ps, 10 mV
// pulse train is 2 * 10 mV * 200 ps * fref * sinc: compared with the series.
TEST_CASE(spur_pulse_train) {
    const double w = 200e-12, a = 10e-3, T = 1 / kFref;
    const auto t = uniform_times(2e-12, 80e-9);
    Lines l;
    l.t = t;
    for (double x : t) {
        const double u = std::fmod(x, T);
        const double vd = (u >= 1.0005e-9 && u < 1.0005e-9 + w) ? a : 0;   // edges between samples
        l.p.push_back(0.6 + vd / 2);
        l.n.push_back(0.6 - vd / 2);
    }
    const auto f = spur_figures(l.t, l.p, l.n, 200e6, 0, kFref, 0);
    const double x = kPi * w / T;
    CHECK_NEAR(f.vd_ripple, 2 * a * w / T * std::sin(x) / x, 2e-6);
}
