// Fast start: the slow pole and the preset that leaves it out of a phase step.
#include "../check.hpp"
#include "../signals.hpp"
#include "loop/fast_start.hpp"
#include "loop/model_cli.hpp"
#include "loop/runs.hpp"
#include "loop_cases.hpp"
#include "measure_error.hpp"

#include <cmath>

namespace {

// The loop at tt as CI's loop bench measured it (typed in): Icp 24.34884 uA,
// R 37.82161 kohm, C1 18.03058 pF, C2h 0.8364431 pF, Kv 245.93 MHz/V at the lock point.
LoopParams ci_tt() {
    LoopParams p = tt_params();
    p.Icp = 24.34884e-6;
    p.R = 37.82161e3;
    p.C1 = 18.03058e-12;
    p.C2h = 0.8364431e-12;
    return p;
}

}  // namespace

// Against an eigen-decomposition of the same 3 x 3 state matrix made outside the model
// (numpy.linalg.eig of A transposed): poles -1.6444966e6 and -1.5716e7 +/- 1.3364e7 j 1/s;
// the slow pole's left eigenvector (1, 4.01052e-8, -2.25970e-10), so a 270 ps step needs
// dv = -270e-12 / (4.01052e-8 - 2.25970e-10) = -6.7704 mV.
TEST_CASE(fast_start_known_loop) {
    const SlowMode m = slow_mode(ci_tt(), 245.93e6);
    CHECK_NEAR(m.pole, -1.6444966e6, 1e2);
    CHECK_NEAR(m.preset_per_s * 270e-12, -6.7704e-3, 0.001e-3);
    // a stronger pump moves the slow pole towards the zero 1/(R C1) = 1.4665e6 1/s
    LoopParams p = ci_tt();
    p.Icp *= 2;
    const SlowMode m2 = slow_mode(p, 245.93e6);
    CHECK(m2.pole > m.pole && m2.pole < -1 / (p.R * p.C1));
    CHECK_THROWS(slow_mode(ci_tt(), 0));
    CHECK_THROWS(slow_mode(ci_tt(), -245.93e6));
}

// With mismatch the loop settles at e = t_ov (Idn - Iup) / Iup (+8.16 ps here). From a
// 270 ps step the plain start still carries the slow tail after 1 us; the fast start
// settles there, for a step of either sign (plain -0.34 and +17.2 ps as run).
TEST_CASE(fast_start_settles_to_the_static_error) {
    LoopParams p = tt_params();
    p.mismatch = -0.04;
    p.overlap = 200e-12;
    const double e_static = 200e-12 * (1.02 - 0.98) / 0.98;
    const Tuning t = read_tuning_curves(write_linear_table("fast_264.tsv", 7.5e9, 167e6, 264e6));
    for (double step : {270e-12, -270e-12}) {
        StepSetup s;
        s.band = 3;
        s.vd0 = 0;
        s.step = step;
        s.t_stop = 1e-6;
        const auto plain = phase_figures(step_response(p, t, s).pairs, 50);
        s.preset_offset = slow_mode(p, 264e6).preset_per_s * step;
        const auto run = step_response(p, t, s);
        const auto fast = phase_figures(run.pairs, 50);
        CHECK(std::fabs(plain.final_error - e_static) > 4e-12);
        CHECK_NEAR(fast.final_error, e_static, 0.4e-12);   // 8.43 and 8.38 ps as run
        CHECK_NEAR(run.pairs.front().e, step, 1e-15);
    }
}

// The command: the offset of the table's lock point, and its refusals.
TEST_CASE(fast_start_command) {
    const std::string params = write_params("fast.params", ci_tt());
    const std::string table = write_linear_table("fast_cmd.tsv", 7.5e9, 167e6, 245.93e6);
    std::string out, err;
    CHECK(run_main(pllmodel_main, {"fast-start", params, table, "--step", "270e-12"}, out, err) == 0);
    CHECK_NEAR(figure(out, "preset_offset_v"), -6.7704e-3, 0.001e-3);
    CHECK_NEAR(figure(out, "f_offset_mhz"), 2 * 245.93 * -6.7704e-3, 0.001);
    CHECK_NEAR(figure(out, "slow_pole_tau_us"), 1 / 1.6444966, 1e-4);
    CHECK(figure(out, "band") == 3);
    CHECK(run_main(pllmodel_main, {"fast-start", params, table}, out, err) != 0);                          // no step
    CHECK(run_main(pllmodel_main, {"fast-start", params, table, "--step", "2e-9"}, out, err) != 0);        // past 1 ns
    CHECK(run_main(pllmodel_main, {"fast-start", params, work_path("none.tsv"), "--step", "270e-12"}, out, err) != 0);
    // the step command takes the offset and reports it
    const std::string dumpf = work_path("fast_dump.txt");
    CHECK(run_main(pllmodel_main, {"step", params, table, "--step", "270e-12", "--tstop", "1e-6", "--preset-offset",
                                   "-6.7704e-3", "--dump", dumpf}, out, err) == 0);
    CHECK_NEAR(figure(out, "preset_offset_v"), -6.7704e-3, 1e-12);
    CHECK(std::fabs(figure(out, "final_error_ps")) < 0.5);
    CHECK(run_main(pllmodel_main, {"step", params, table, "--step", "270e-12", "--preset-offset", "0.4", "--dump",
                                   dumpf}, out, err) != 0);   // vd beyond 0.7 V
}
