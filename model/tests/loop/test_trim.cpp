// Trim: the logic's rule from the search's count, the pump's scale, and the loop at the code.
#include "../check.hpp"
#include "../signals.hpp"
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
    CHECK(run_main(pllmodel_main, {"trim", params, table, "--scan", "1"}, out, err) == 2);
}
