// ISF: a sine with known lasting phase steps at known phases, a drifting frequency and
// uneven time steps reads back its Gamma(x); the sign convention (a kick at the rising
// crossing advances the phase); too few kicks, a garbled or missing file fail.
#include "check.hpp"
#include "isf.hpp"
#include "measure_error.hpp"
#include "signals.hpp"

#include <cmath>
#include <fstream>
#include <iomanip>

namespace {

const double kPi = 3.14159265358979323846;
const double kF0 = 7.5e9, kDrift = 25e6 / 1e-6;   // Hz, Hz/s (25 MHz a microsecond)
const double kA = 1.1, kL = 1e-9, kQ = 10e-15;

// The case's ISF: odd part -sin x (an LC tank's), a second harmonic and a dc value.
double gamma_true(double x, double sign) { return sign * (-std::sin(x)) + 0.2 * std::cos(2 * x) + 0.05; }

struct Synth {
    std::vector<double> t, v;
    std::vector<Kick> kicks;
    std::vector<double> x;   // each kick's phase
    double qmax;
};

// v = A cos(theta), theta = 2 pi (f0 t + drift t^2 / 2) + phi0 + the kicks' steps;
// kicks every 16 + 1/nk cycles from 3 ns, each a step Gamma(x_k) q / q_max at its time.
Synth synth(int nk, double sign, double dt, bool jitter) {
    Synth s;
    const double w0 = 2 * kPi * kF0;
    s.qmax = kA / (w0 * w0 * kL);
    const double tend = 3e-9 + (nk + 1) * (16.0 + 1.0 / nk) / kF0;
    const auto times = jitter ? jittered_times(dt, tend, 7) : uniform_times(dt, tend);
    std::vector<double> tk, step;
    for (int k = 0; k < nk; ++k) {
        const double t = 3e-9 + k * (16.0 + 1.0 / nk) / kF0 + 0.37e-12;
        double theta = 2 * kPi * (kF0 * t + 0.5 * kDrift * t * t) + 0.3;
        for (double d : step) theta += d;
        const double x = std::fmod(theta, 2 * kPi);
        tk.push_back(t);
        s.x.push_back(x);
        step.push_back(gamma_true(x, sign) * kQ / s.qmax);
        s.kicks.push_back({t, kQ});
    }
    for (double t : times) {
        double theta = 2 * kPi * (kF0 * t + 0.5 * kDrift * t * t) + 0.3;
        for (size_t k = 0; k < tk.size(); ++k)
            if (t >= tk[k]) theta += step[k];
        s.t.push_back(t);
        s.v.push_back(kA * std::cos(theta));
    }
    return s;
}

void write_files(const Synth& s, const std::string& wave, const std::string& kicks) {
    std::ofstream w(wave);
    w << std::setprecision(15) << "t_s vdiff_v\n";
    for (size_t i = 0; i < s.t.size(); ++i) w << s.t[i] << " " << s.v[i] << "\n";
    std::ofstream k(kicks);
    k << std::setprecision(15) << "t_s q_c\n";
    for (const auto& kk : s.kicks) k << kk.t << " " << kk.q << "\n";
}

// rms and mean of gamma_true over the cycle
double true_rms() { return std::sqrt(0.05 * 0.05 + 0.5 + 0.2 * 0.2 / 2); }

}  // namespace

// 32 kicks on 2.4 ps steps: each kick's Gamma within 0.003 of the case's, and the series'
// rms and dc within 0.002; the phases within 2 mrad.
TEST_CASE(isf_known_steps) {
    const Synth s = synth(32, 1, 2.4e-12, false);
    IsfOptions o;
    o.ldiff = kL;
    const Isf f = isf_from_kicks({s.t, s.v}, s.kicks, o);
    CHECK(f.kicks.size() == 32);
    for (size_t k = 0; k < f.kicks.size(); ++k) {
        CHECK_NEAR(f.kicks[k].gamma, gamma_true(s.x[k], 1), 0.003);
        const double dx = std::remainder(f.kicks[k].x - s.x[k], 2 * kPi);
        CHECK_NEAR(dx, 0, 2e-3);
    }
    CHECK_NEAR(f.rms, true_rms(), 0.002);
    CHECK_NEAR(f.dc, 0.05, 0.002);
    CHECK_NEAR(f.amp, kA, 1e-3);
    CHECK_NEAR(f.qmax / s.qmax, 1, 1e-3);
    CHECK_NEAR(f.at(3 * kPi / 2), gamma_true(3 * kPi / 2, 1), 0.005);
}

// Uneven steps (0.5-1.5 x 2.4 ps), through the command: the printed figures.
TEST_CASE(isf_command_uneven_steps) {
    const Synth s = synth(24, 1, 2.4e-12, true);
    const std::string wave = work_path("isf_wave.tsv"), kicks = work_path("isf_kicks.tsv");
    write_files(s, wave, kicks);
    std::string out, err;
    CHECK(run_pllmeasure({"isf", wave, "--kicks", kicks, "--ldiff", "1e-9"}, out, err) == 0);
    CHECK_NEAR(figure(out, "isf_rms"), true_rms(), 0.003);
    CHECK_NEAR(figure(out, "isf_dc"), 0.05, 0.003);
    CHECK_NEAR(figure(out, "isf_kicks"), 24, 0);
    CHECK_NEAR(figure(out, "isf_f0_ghz"), 7.5, 0.002);
    CHECK_NEAR(figure(out, "isf_qmax_fc"), s.qmax * 1e15, 0.5);
}

// The sign: a kick at the rising crossing (x = 3 pi/2) advances the phase, Gamma > 0;
// a case whose steps have the other sign reads the other sign (not a sign-blind reading).
TEST_CASE(isf_sign_of_a_step) {
    IsfOptions o;
    o.ldiff = kL;
    for (double sign : {1.0, -1.0}) {
        const Synth s = synth(32, sign, 2.4e-12, false);
        const Isf f = isf_from_kicks({s.t, s.v}, s.kicks, o);
        size_t near_rise = 0, near_fall = 0;
        for (size_t k = 0; k < f.kicks.size(); ++k) {
            if (std::fabs(std::remainder(f.kicks[k].x - 3 * kPi / 2, 2 * kPi)) <
                std::fabs(std::remainder(f.kicks[near_rise].x - 3 * kPi / 2, 2 * kPi)))
                near_rise = k;
            if (std::fabs(std::remainder(f.kicks[k].x - kPi / 2, 2 * kPi)) <
                std::fabs(std::remainder(f.kicks[near_fall].x - kPi / 2, 2 * kPi)))
                near_fall = k;
        }
        CHECK(sign * f.kicks[near_rise].dphi > 0);
        CHECK(sign * f.kicks[near_fall].dphi < 0);
        CHECK_NEAR(f.kicks[near_rise].gamma, gamma_true(s.x[near_rise], sign), 0.003);
    }
}

// Fewer kicks than asked, a garbled row, a wrong header, a missing file: status 2, no figures.
TEST_CASE(isf_bad_inputs_fail) {
    IsfOptions o;
    o.ldiff = kL;
    const Synth few = synth(10, 1, 2.4e-12, false);
    CHECK_THROWS(isf_from_kicks({few.t, few.v}, few.kicks, o));
    const std::string wave = work_path("isf_few_wave.tsv"), kicks = work_path("isf_few_kicks.tsv");
    write_files(few, wave, kicks);
    std::string out, err;
    CHECK(run_pllmeasure({"isf", wave, "--kicks", kicks, "--ldiff", "1e-9"}, out, err) == 2);
    CHECK(out.empty());

    const Synth s = synth(24, 1, 2.4e-12, false);
    const std::string gw = work_path("isf_garbled_wave.tsv"), gk = work_path("isf_garbled_kicks.tsv");
    write_files(s, gw, gk);
    {
        std::ofstream a(gw, std::ios::app);
        a << "1e-6 0.3 junk\n";
    }
    out.clear();
    CHECK(run_pllmeasure({"isf", gw, "--kicks", gk, "--ldiff", "1e-9"}, out, err) == 2);
    CHECK(out.empty());
    const std::string hk = work_path("isf_header_kicks.tsv");
    write_text(hk, "time q\n1e-9 1e-14\n");
    write_files(s, gw, gk);
    out.clear();
    CHECK(run_pllmeasure({"isf", gw, "--kicks", hk, "--ldiff", "1e-9"}, out, err) == 2);
    CHECK(out.empty());
    out.clear();
    CHECK(run_pllmeasure({"isf", work_path("isf_no_such.tsv"), "--kicks", gk, "--ldiff", "1e-9"}, out, err) == 2);
    CHECK(out.empty());
    // a kick with no charge
    Synth z = s;
    z.kicks[3].q = 0;
    CHECK_THROWS(isf_from_kicks({z.t, z.v}, z.kicks, o));
}
