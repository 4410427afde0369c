// Trim: the logic's rule from the search's count, the pump's scale, and the loop at the code.
#include "../check.hpp"
#include "../signals.hpp"
#include "loop/fast_start.hpp"
#include "loop/model_cli.hpp"
#include "loop/pump.hpp"
#include "loop/trim.hpp"
#include "loop_cases.hpp"
#include "measure_error.hpp"

#include <cmath>

// The rule of pll_logic_pkg at its thresholds, and (8 + code)/9.
TEST_CASE(trim_rule_and_scale) {
    const TrimRule rule;
    CHECK(rule.code(5) == 0);
    CHECK(rule.code(-1) == 0);
    CHECK(rule.code(-2) == 1);
    CHECK(rule.code(-3) == 1);
    CHECK(rule.code(-4) == 2);
    CHECK(rule.code(-6) == 2);
    CHECK(rule.code(-7) == 3);
    CHECK_NEAR(trim_scale(0), 8.0 / 9, 1e-12);
    CHECK_NEAR(trim_scale(1), 1.0, 1e-12);
    CHECK_NEAR(trim_scale(3), 11.0 / 9, 1e-12);
    const Pump pump{20e-6, 0};
    CHECK_NEAR(pump.current(true, false, true, 2), 20e-6 * 10 / 9, 1e-15);
    CHECK_NEAR(pump.current(true, false, true), 20e-6, 1e-15);   // code 1 out of reset
    CHECK_NEAR(search_count(7.5e9 * 1.01, 7.5e9), 512 * 1.01, 1e-9);
    TrimRule bad;
    bad.r1 = bad.r0;
    CHECK_THROWS(bad.code(0));
}

// Straight tuning lines (264 MHz/V, 167 MHz steps): the window's ends sit half a step
// (83.5 MHz, 5.70 counts) from band 3's vd = 0 frequency, the lock point on it. Low end:
// counts 5-6 -> code 0, the pump at 8/9; lock point: 511-513 -> code 0; high end:
// -5 to -6 counts -> code 2.
TEST_CASE(trim_on_straight_lines) {
    const std::string params = write_params("trim_tt.params", tt_params());
    const std::string table = write_linear_table("trim_264.tsv", 7.5e9, 167e6, 264e6);
    std::string out, err;
    CHECK(run_main(pllmodel_main, {"trim", params, table, "--scan", "11"}, out, err) == 0);
    CHECK_NEAR(figure(out, "residual_lo_counts"), 512 * 7.5e9 / (7.5e9 - 83.5e6) - 512, 1e-6);
    CHECK(figure(out, "code_min_lo") == 0 && figure(out, "code_max_lo") == 0);
    CHECK(figure(out, "code_min_lock") == 0 && figure(out, "code_max_lock") == 0);
    CHECK(figure(out, "code_min_hi") == 2 && figure(out, "code_max_hi") == 2);
    // untrimmed (code 1) the lock point reads as response does; code 0 is lower, code 2 higher
    CHECK_NEAR(figure(out, "bw_untrimmed_lock_mhz"), 3.34, 0.01);
    CHECK(figure(out, "bw_lo_mhz") < figure(out, "bw_untrimmed_lo_mhz"));
    CHECK(figure(out, "bw_hi_mhz") > figure(out, "bw_untrimmed_hi_mhz"));
    CHECK(figure(out, "scan_bw_least_mhz") <= figure(out, "bw_least_mhz") + 1e-9);
    // the worst of each pair is the one nearer its limit: here the least (2.1 MHz side)
    const double least = figure(out, "bw_least_mhz"), most = figure(out, "bw_most_mhz");
    CHECK(figure(out, "bw_worst_mhz") == (least - 2.1 <= 3.9 - most ? least : most));
    const double sl = figure(out, "scan_bw_least_mhz"), sm = figure(out, "scan_bw_most_mhz");
    CHECK(figure(out, "scan_bw_worst_mhz") == (sl - 2.1 <= 3.9 - sm ? sl : sm));
    // with the band's limits moved so the most lies nearer its limit, the most is taken
    CHECK(run_main(pllmodel_main, {"trim", params, table, "--scan", "11", "--bw-min", "1.0e6", "--bw-max",
                                   std::to_string((most + 0.05) * 1e6)}, out, err) == 0);
    CHECK_NEAR(figure(out, "bw_worst_mhz"), most, 1e-9);
    CHECK(run_main(pllmodel_main, {"trim", params, table, "--scan", "1"}, out, err) == 2);
}

// trim-code: the count n = 512 f_b(0) / f and its codes. A band 4.4 counts slow at vd = 0
// (n = 507.6): the nearest count 508 (r = -4) gives code 2, and the counts within one, 507
// and 508 (r = -5, -4), codes 2..2; 2.6 counts slow (n = 509.4): 509 (r = -3) code 1, within
// one 509 and 510 (r = -3, -2), codes 1..1; 6.6 slow (n = 505.4): 505 (r = -7) code 3, within
// one 505 and 506 (r = -7, -6), codes 2..3. A band 6.6 counts fast: code 0. Reading the
// count the other way (f over f_b(0)) would turn every slow band fast and give code 0.
TEST_CASE(trim_code_command) {
    std::string out, err;
    auto run = [&](double counts) {
        const double fb0 = 7.5e9 * (512 + counts) / 512;
        return run_main(pllmodel_main, {"trim-code", "--fb0", std::to_string(fb0)}, out, err);
    };
    CHECK(run(-4.4) == 0);
    CHECK_NEAR(figure(out, "search_count"), 507.6, 1e-6);
    CHECK_NEAR(figure(out, "residual_counts"), -4.4, 1e-6);
    CHECK(figure(out, "trim_code") == 2);
    CHECK(figure(out, "trim_code_min") == 2 && figure(out, "trim_code_max") == 2);
    CHECK(run(-2.6) == 0);
    CHECK(figure(out, "trim_code") == 1);
    CHECK(figure(out, "trim_code_min") == 1 && figure(out, "trim_code_max") == 1);
    CHECK(run(-6.6) == 0);
    CHECK(figure(out, "trim_code") == 3);
    CHECK(figure(out, "trim_code_min") == 2 && figure(out, "trim_code_max") == 3);
    CHECK(run(6.6) == 0);
    CHECK(figure(out, "trim_code") == 0 && figure(out, "trim_code_max") == 0);
    // the lock frequency given: the same band against 7.4 GHz is fast, code 0
    CHECK(run_main(pllmodel_main, {"trim-code", "--fb0", "7.45e9", "--f", "7.4e9"}, out, err) == 0);
    CHECK(figure(out, "trim_code") == 0);
    // refused: no --fb0, a garbled or non-positive one, a file, thresholds that do not fall
    CHECK(run_main(pllmodel_main, {"trim-code"}, out, err) == 2);
    CHECK(out.empty());
    CHECK(run_main(pllmodel_main, {"trim-code", "--fb0", "7.5GHz"}, out, err) == 2);
    CHECK(run_main(pllmodel_main, {"trim-code", "--fb0", "0"}, out, err) == 2);
    CHECK(run_main(pllmodel_main, {"trim-code", "--fb0", "7.5e9", work_path("none.tsv")}, out, err) == 2);
    CHECK(run_main(pllmodel_main, {"trim-code", work_path("none.tsv")}, out, err) == 2);
    // from a table: straight lines, band 3 at 7.5 GHz - 40 MHz at vd = 0 (2.73 counts slow):
    // its lock band 3, code 1 (nearest 509, r = -3)
    const std::string table = write_linear_table("trim_code.tsv", 7.5e9 - 40e6, 167e6, 264e6);
    CHECK(run_main(pllmodel_main, {"trim-code", table}, out, err) == 0);
    CHECK(figure(out, "lock_band") == 3);
    CHECK_NEAR(figure(out, "fb0_hz"), 7.46e9, 1);
    CHECK_NEAR(figure(out, "residual_counts"), 512 * 7.46 / 7.5 - 512, 1e-6);
    CHECK(figure(out, "trim_code") == 1);
    // rows from +0.025 V up (a lock-mode table): carried to vd = 0 on the end row's slope;
    // rows from +0.1 V up: refused
    const std::string t25 = write_linear_table("trim_code25.tsv", 7.5e9 - 40e6, 167e6, 264e6, {0.025, 0.2, 0.4});
    CHECK(run_main(pllmodel_main, {"trim-code", t25}, out, err) == 0);
    CHECK_NEAR(figure(out, "fb0_hz"), 7.46e9, 1);
    const std::string t10 = write_linear_table("trim_code10.tsv", 7.5e9 - 40e6, 167e6, 264e6, {0.1, 0.2, 0.4});
    CHECK(run_main(pllmodel_main, {"trim-code", t10}, out, err) == 2);
    CHECK(run_main(pllmodel_main, {"trim-code", "--fb0", "7.5e9", "--r1", "-1"}, out, err) == 2);
}

// --trim in the runs from preset: fast-start's offset follows the pump at the code (the slow
// pole moves with Icp), code 1 is the default; the step run reports its code; a code
// outside 0..3 is refused.
TEST_CASE(trim_in_preset_runs) {
    const std::string params = write_params("trim_fast.params", tt_params());
    const std::string table = write_linear_table("trim_fast.tsv", 7.5e9, 167e6, 245.93e6);
    std::string out, err;
    CHECK(run_main(pllmodel_main, {"fast-start", params, table, "--step", "270e-12"}, out, err) == 0);
    const double dv1 = figure(out, "preset_offset_v");
    CHECK(figure(out, "trim_code") == 1);
    CHECK(run_main(pllmodel_main, {"fast-start", params, table, "--step", "270e-12", "--trim", "1"}, out, err) == 0);
    CHECK_NEAR(figure(out, "preset_offset_v"), dv1, 1e-15);
    CHECK(run_main(pllmodel_main, {"fast-start", params, table, "--step", "270e-12", "--trim", "3"}, out, err) == 0);
    LoopParams p = tt_params();
    p.Icp *= 11.0 / 9;
    CHECK_NEAR(figure(out, "slow_pole_tau_us"), -1e6 / slow_mode(p, 245.93e6).pole, 1e-6);
    CHECK(std::fabs(figure(out, "preset_offset_v") - dv1) > 0.02 * std::fabs(dv1));
    CHECK(run_main(pllmodel_main, {"fast-start", params, table, "--step", "270e-12", "--trim", "4"}, out, err) == 2);
    CHECK(run_main(pllmodel_main, {"fast-start", params, table, "--step", "270e-12", "--trim", "1.5"}, out, err) == 2);
    const std::string dumpf = work_path("trim_dump.txt");
    CHECK(run_main(pllmodel_main, {"step", params, table, "--step", "270e-12", "--tstop", "0.3e-6", "--trim", "2",
                                   "--dump", dumpf}, out, err) == 0);
    CHECK(figure(out, "trim_code") == 2);
    const double e2 = figure(out, "lock_error_ps");
    CHECK(run_main(pllmodel_main, {"step", params, table, "--step", "270e-12", "--tstop", "0.3e-6", "--trim", "0",
                                   "--dump", dumpf}, out, err) == 0);
    CHECK(figure(out, "lock_error_ps") != e2);   // the pump's current reaches the run
}
