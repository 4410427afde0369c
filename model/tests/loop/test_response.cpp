// Response: the closed loop at the lock point and the half-band window's ends.
#include "../check.hpp"
#include "../signals.hpp"
#include "loop/model_cli.hpp"
#include "loop/response.hpp"
#include "loop_cases.hpp"
#include "measure_error.hpp"

#include <cmath>

// The datasheet's hand table at tt, typed in: Icp 22.4 uA, R 38 kohm, C1 18 pF,
// C2h 0.6 pF, Kv 264 MHz/V, N 30: 3.34 MHz and 0.73 dB. Straight tuning lines of 264 MHz/V
// give that Kv at every point, so all three points read the same.
TEST_CASE(response_known_loop) {
    const std::string params = write_params("resp_tt.params", tt_params());
    const std::string table = write_linear_table("resp_264.tsv", 7.5e9, 167e6, 264e6);
    std::string out, err;
    CHECK(run_main(pllmodel_main, {"response", params, table}, out, err) == 0);
    CHECK_NEAR(figure(out, "bw_mhz"), 3.34, 0.01);
    CHECK_NEAR(figure(out, "peaking_db"), 0.73, 0.01);
    for (const char* p : {"lock", "lo", "hi"}) {
        CHECK_NEAR(figure(out, std::string("kv_") + p + "_mhz_per_v"), 264, 1e-6);
        CHECK_NEAR(figure(out, std::string("bw_") + p + "_mhz"), 3.34, 0.01);
    }
    // band 3 runs at 7.5 GHz at vd = 0; the window is +/- half the 167 MHz step
    CHECK(figure(out, "lock_band") == 3);
    CHECK_NEAR(figure(out, "vd_lock_v"), 0, 1e-9);
    CHECK_NEAR(figure(out, "vd_lo_v"), -83.5 / 264, 1e-9);
    CHECK_NEAR(figure(out, "vd_hi_v"), 83.5 / 264, 1e-9);
    CHECK_NEAR(figure(out, "fz_mhz"), 1 / (2 * 3.14159265358979 * 38e3 * 18e-12) * 1e-6, 1e-6);
}

// Half the filter resistor (the fault filter_r_half) at the same Kv: by hand 1.71 MHz and
// 1.95 dB (loopcalc), past the 1.5 dB row.
TEST_CASE(response_half_resistor) {
    LoopParams p = tt_params();
    p.R = 19e3;
    const Tuning t = read_tuning_curves(write_linear_table("resp_264h.tsv", 7.5e9, 167e6, 264e6));
    const auto f = response_figures(p, t, 2.1e6, 3.9e6);
    CHECK_NEAR(f.bw() * 1e-6, 1.71, 0.01);
    CHECK_NEAR(f.peaking(), 1.95, 0.01);
    CHECK(f.peaking() > 1.5);
}

// The window's ends reach the curve's other segments: rows whose chords are 150 MHz/V below
// vd -0.2 V, 250 around the lock point, 350 above +0.2 V (and the mirror image). Kv at each
// point is the slope of the monotone cubic through the rows there (160, 260 and 314 MHz/V
// here), within 15 % of the chords'. The bandwidth's worst is the point nearest an edge of
// 2.1-3.9 MHz, whichever end it is at.
TEST_CASE(response_worst_of_three_points) {
    const std::vector<double> vd = {-0.7, -0.2, 0.2, 0.7};
    const double f0 = 7.5e9;
    const LoopParams p = tt_params();
    // low end slow (narrow loop), high end fast
    const Tuning a = read_tuning_curves(write_shaped_table(
        "resp_a.tsv", vd, {f0 - 50e6 - 0.5 * 150e6, f0 - 50e6, f0 + 50e6, f0 + 50e6 + 0.5 * 350e6}, 167e6));
    const auto fa = response_figures(p, a, 2.1e6, 3.9e6);
    for (const ResponsePoint* q : {&fa.lo, &fa.lock, &fa.hi}) CHECK_NEAR(q->kv, a.curve(fa.lock_band).slope(q->vd), 1);
    CHECK_NEAR(fa.lo.kv, 150e6, 0.15 * 150e6);
    CHECK_NEAR(fa.lock.kv, 250e6, 0.15 * 250e6);
    CHECK_NEAR(fa.hi.kv, 350e6, 0.15 * 350e6);
    CHECK(fa.lo.fig.bw < fa.lock.fig.bw && fa.lock.fig.bw < fa.hi.fig.bw);
    // which end is worst follows the margins to 2.1 and 3.9 MHz
    const double margin_lo = fa.lo.fig.bw - 2.1e6, margin_hi = 3.9e6 - fa.hi.fig.bw;
    CHECK(fa.bw_worst == (margin_lo < margin_hi ? -1 : 1));
    CHECK(fa.bw() == (margin_lo < margin_hi ? fa.lo.fig.bw : fa.hi.fig.bw));
    CHECK(fa.peaking_worst == -1);   // the lowest Kv: least damping
    // the mirror: low end fast, high end slow
    const Tuning b = read_tuning_curves(write_shaped_table(
        "resp_b.tsv", vd, {f0 - 50e6 - 0.5 * 350e6, f0 - 50e6, f0 + 50e6, f0 + 50e6 + 0.5 * 150e6}, 167e6));
    const auto fb = response_figures(p, b, 2.1e6, 3.9e6);
    CHECK_NEAR(fb.lo.kv, fa.hi.kv, 1);
    CHECK_NEAR(fb.hi.kv, fa.lo.kv, 1);
    CHECK(fb.bw_worst == (margin_lo < margin_hi ? 1 : -1));
    CHECK(fb.peaking_worst == 1);
    CHECK_NEAR(fb.bw(), fa.bw(), 1e-3);
}

// The pick itself, unequal values in both orders, inside and outside the window.
TEST_CASE(response_worst_pick_orders) {
    const double in_a[3] = {3.0e6, 3.5e6, 2.4e6}, in_b[3] = {2.4e6, 3.5e6, 3.0e6};
    CHECK(worst_bandwidth(in_a, 2.1e6, 3.9e6) == 2);   // 0.3 MHz from 2.1 beats 0.4 from 3.9
    CHECK(worst_bandwidth(in_b, 2.1e6, 3.9e6) == 0);
    const double out_a[3] = {4.0e6, 3.0e6, 2.05e6}, out_b[3] = {2.05e6, 3.0e6, 4.0e6};
    CHECK(worst_bandwidth(out_a, 2.1e6, 3.9e6) == 0);  // 0.1 MHz outside beats 0.05 outside
    CHECK(worst_bandwidth(out_b, 2.1e6, 3.9e6) == 2);
    const double pk_a[3] = {0.7, 1.2, 0.9}, pk_b[3] = {0.9, 0.7, 1.2};
    CHECK(worst_peaking(pk_a) == 1);
    CHECK(worst_peaking(pk_b) == 2);
}

TEST_CASE(response_errors) {
    const std::string params = write_params("resp_err.params", tt_params());
    std::string out, err;
    // no band reaches 7.5 GHz
    const std::string far = write_linear_table("resp_far.tsv", 9.0e9, 167e6, 264e6);
    CHECK(run_main(pllmodel_main, {"response", params, far}, out, err) == 2);
    CHECK(out.empty());
    // one band alone: no band step
    const std::string lone = write_linear_table("resp_lone.tsv", 7.5e9, 167e6, 264e6, {-0.7, 0, 0.7}, 3, 3);
    CHECK(run_main(pllmodel_main, {"response", params, lone}, out, err) == 2);
    // falling tuning (negative Kv): the loop cannot lock
    const std::string neg = write_linear_table("resp_neg.tsv", 7.5e9, 167e6, -264e6);
    CHECK(run_main(pllmodel_main, {"response", params, neg}, out, err) == 2);
    CHECK(run_main(pllmodel_main, {"response", params}, out, err) == 2);
    const std::string good = write_linear_table("resp_good.tsv", 7.5e9, 167e6, 264e6);
    CHECK(run_main(pllmodel_main, {"response", params, good, "--bw-min", "4e6"}, out, err) == 2);   // empty window
    CHECK(run_main(pllmodel_main, {"response", params, good, "--bw-mni", "2e6"}, out, err) == 2);   // unknown option
    CHECK(out.empty());
    CHECK(run_main(pllmodel_main, {"response", params, good}, out, err) == 0);
}
