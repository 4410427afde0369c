// Loop response: the filter impedance against its closed form, a near-second-order loop
// against its hand formulas, and the plan's loop.
#include "check.hpp"
#include "loop_response.hpp"
#include "measure_error.hpp"
#include "signals.hpp"

#include <cmath>

namespace {
const double kPi = 3.14159265358979323846;
cplx jw(double f) { return cplx(0, 2 * kPi * f); }
}  // namespace

// Z(s) against the network it stands for: C2 in parallel with R in series with C1.
TEST_CASE(filter_impedance_closed_form) {
    const LoopFilter lf{38e3, 18e-12, 0.6e-12};
    for (double f : {1e4, 2.3e5, 1e6, 3e6, 7.2e6, 1e8}) {
        const cplx s = jw(f);
        const cplx network = 1.0 / (s * lf.C2 + 1.0 / (lf.R + 1.0 / (s * lf.C1)));
        CHECK_NEAR(std::abs(lf.Z(s) - network) / std::abs(network), 0, 1e-12);
    }
    // far below the zero: 1/(s (C1 + C2)); far above the third pole: 1/(s C2)
    CHECK_NEAR(std::abs(lf.Z(jw(10)) * jw(10) * (lf.C1 + lf.C2)), 1, 1e-5);
    CHECK_NEAR(std::abs(lf.Z(jw(1e12)) * jw(1e12) * lf.C2), 1, 1e-5);
    CHECK_NEAR(lf.fz(), 1 / (2 * kPi * 38e3 * 18e-12), 1e-3);
    CHECK_NEAR(lf.fp3(), 18.6e-12 / (2 * kPi * 38e3 * 18e-12 * 0.6e-12), 1);
}

// With C2 a millionth of C1 the loop is second order: T = K (1 + s tau) / s^2 with
// K = diff Icp Kv / (N C), tau = R C. By hand: wc^2 = (K^2 tau^2 + sqrt(K^4 tau^4 + 4 K^2)) / 2,
// pm = atan(wc tau); wn = sqrt(K), zeta = tau wn / 2,
// w3dB = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)); the peak of |H/N|^2 =
// (1 + a x) / ((1 - x)^2 + a x), a = 4 zeta^2, at x = (w/wn)^2 = (sqrt(1 + 2a) - 1) / a.
TEST_CASE(loopcalc_second_order_by_hand) {
    const double Icp = 26e-6, R = 38e3, C1 = 18e-12, C2 = 18e-18, Kv = 200e6, N = 30, diff = 2;
    const double C = C1 + C2, K = diff * Icp * Kv / (N * C), tau = R * C1;
    const double wc = std::sqrt((K * K * tau * tau + std::sqrt(std::pow(K * tau, 4) + 4 * K * K)) / 2);
    const double wn = std::sqrt(K), zeta = tau * wn / 2;
    const double w3 = wn * std::sqrt(1 + 2 * zeta * zeta + std::sqrt(std::pow(1 + 2 * zeta * zeta, 2) + 1));
    const double a = 4 * zeta * zeta, x = (std::sqrt(1 + 2 * a) - 1) / a;
    const double peak_db = 10 * std::log10((1 + a * x) / ((1 - x) * (1 - x) + a * x));
    std::string out, err;
    CHECK(run_loopcalc({"--icp", "26e-6", "--r", "38e3", "--c1", "18e-12", "--c2", "18e-18", "--kv", "200e6",
                        "--n", "30"}, out, err) == 0);
    CHECK_NEAR(figure(out, "fc_mhz"), wc / (2 * kPi) * 1e-6, 1e-4);
    CHECK_NEAR(figure(out, "pm_deg"), std::atan(wc * tau) * 180 / kPi, 0.01);
    CHECK_NEAR(figure(out, "bw_mhz"), w3 / (2 * kPi) * 1e-6, 1e-4);
    CHECK_NEAR(figure(out, "peaking_db"), peak_db, 1e-3);
}

// The plan's half circuit: Icp 26 uA a line, R 38 kohm, C1 18 pF, C2 0.6 pF, Kv 200 MHz/V,
// N 30, diff 2: about 2.9 MHz and 0.8 dB; zero 0.233 MHz, third pole 7.21 MHz.
TEST_CASE(loopcalc_plan_loop) {
    std::string out, err;
    CHECK(run_loopcalc({"--icp", "26e-6", "--r", "38e3", "--c1", "18e-12", "--c2", "0.6e-12", "--kv", "200e6",
                        "--n", "30", "--diff", "2"}, out, err) == 0);
    CHECK_NEAR(figure(out, "bw_mhz"), 2.9, 0.05);
    CHECK_NEAR(figure(out, "peaking_db"), 0.8, 0.05);
    CHECK_NEAR(figure(out, "fz_mhz"), 0.2327, 1e-4);
    CHECK_NEAR(figure(out, "fp3_mhz"), 7.213, 1e-3);
    CHECK(figure(out, "fc_mhz") > 1.5 && figure(out, "fc_mhz") < figure(out, "bw_mhz"));
    CHECK(figure(out, "pm_deg") > 60 && figure(out, "pm_deg") < 75);
    // diff 1 halves the loop gain: a narrower loop
    std::string out1;
    CHECK(run_loopcalc({"--icp", "26e-6", "--r", "38e3", "--c1", "18e-12", "--c2", "0.6e-12", "--kv", "200e6",
                        "--n", "30", "--diff", "1"}, out1, err) == 0);
    CHECK(figure(out1, "bw_mhz") < figure(out, "bw_mhz"));
}

// Half the filter resistor (the fault the model's peaking row must see): more peaking.
TEST_CASE(loopcalc_half_r_peaks_more) {
    Loop full{26e-6, 200e6, 30, 2, {38e3, 18e-12, 0.6e-12}};
    Loop half = full;
    half.lf.R = 19e3;
    CHECK(loop_figures(half).peaking > loop_figures(full).peaking + 0.5);
}

TEST_CASE(loopcalc_bad_arguments) {
    std::string out, err;
    CHECK(run_loopcalc({"--icp", "26e-6", "--r", "38e3", "--c1", "18e-12", "--c2", "0.6e-12", "--kv", "200e6"},
                       out, err) == 2);   // no --n
    CHECK(out.empty());
    CHECK(run_loopcalc({"--icp", "-1", "--r", "38e3", "--c1", "18e-12", "--c2", "0.6e-12", "--kv", "200e6",
                        "--n", "30"}, out, err) == 2);
    CHECK(run_loopcalc({"--icp", "26u", "--r", "38e3", "--c1", "18e-12", "--c2", "0.6e-12", "--kv", "200e6",
                        "--n", "30"}, out, err) == 2);
}
