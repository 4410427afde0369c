// Pull-in with known answers: the event-driven loop made first order.
//
// With C1 = 1 F the C1 node holds its voltage, and with C2h = 1e-20 F the line follows the
// pump at once (tau3 = R C2h = 0.1 fs): vd = 2 v1 + 2 R i. An up pulse of width e (no
// overlap, no mismatch) runs the VCO faster by df = Kv 2 Icp R while it lasts. With the
// table's Kv constant and f(vd0) = N fref:
//   the fb edge placed L after a ref edge arrives at e = L f0 / (f0 + df), and the next cycle
//   starts from that error, so e_k = L r^(k+1), r = f0 / (f0 + df), k = 0, 1, ...
// With the VCO off by d = N fref - f(vd0) the loop settles where each cycle's extra cycles
// make up the deficit: N = f0 T + df e, so e_ss = (N - f0 T) / df, positive (fb late) for a
// slow VCO and negative for a fast one.
#include "../check.hpp"
#include "../signals.hpp"
#include "loop/model_cli.hpp"
#include "loop/runs.hpp"
#include "loop_cases.hpp"
#include "measure_error.hpp"

#include <cmath>

namespace {

const double kKv = 200e6, kIcp = 20e-6, kR = 10e3;
const double kDf = kKv * 2 * kIcp * kR;   // 80 MHz

LoopParams first_order() {
    LoopParams p = tt_params();
    p.Icp = kIcp;
    p.R = kR;
    p.C1 = 1;
    p.C2h = 1e-20;
    p.overlap = 0;
    p.mismatch = 0;
    return p;
}

}  // namespace

TEST_CASE(pull_in_first_order_phase_step) {
    const LoopParams p = first_order();
    const Tuning t = read_tuning_curves(write_linear_table("pull_first.tsv", 7.5e9, 167e6, kKv));
    StepSetup s;
    s.band = 3;
    s.vd0 = 0;
    s.step = 500e-12;
    s.step_is_lead = true;
    s.t_stop = 2e-6;
    const auto run = step_response(p, t, s);
    const double f0 = 7.5e9, r = f0 / (f0 + kDf);
    CHECK(run.pairs.size() > 400);
    for (size_t k = 0; k < run.pairs.size(); k += 37)
        CHECK_NEAR(run.pairs[k].e, 500e-12 * std::pow(r, static_cast<double>(k + 1)), 1e-15);
    // settled within 10 ps: first at k = ceil(ln 50 / ln(1/r)) - 1 = 368, at 2 ns + 368 T
    const double k_hand = std::ceil(std::log(50.0) / std::log(1 / r)) - 1;
    CHECK(k_hand == 368);
    size_t k10 = 0;
    while (std::fabs(run.pairs[k10].e) >= 10e-12) ++k10;
    CHECK(static_cast<double>(k10) == k_hand);
    CHECK_NEAR(run.pairs[k10].t_ref, 2e-9 + k_hand * 4e-9, 1e-15);
    // the step given as the first error: the first pair reads it, and the rest follow
    s.step_is_lead = false;
    s.step = 300e-12;
    const auto first = step_response(p, t, s);
    CHECK_NEAR(first.pairs[0].e, 300e-12, 1e-16);
    CHECK_NEAR(first.lead, 300e-12 / r, 1e-15);
    CHECK_NEAR(first.pairs[5].e, 300e-12 * std::pow(r, 5.0), 1e-15);
    // fb early (negative step): dn starts at the fb edge, which arrives where placed
    s.step = -300e-12;
    const auto early = step_response(p, t, s);
    CHECK_NEAR(early.lead, -300e-12, 1e-16);
    CHECK_NEAR(early.pairs[1].e, -300e-12 * (1 - kDf / f0), 1e-15);   // dn slows the VCO after its fb edge
    CHECK(early.pairs[1].e < 0 && early.pairs[1].e > -300e-12);
}

TEST_CASE(pull_in_first_order_frequency_offset) {
    const LoopParams p = first_order();
    const Tuning t = read_tuning_curves(write_linear_table("pull_offset.tsv", 7.5e9, 167e6, kKv));
    const double T = 4e-9, d = 4e6;   // the VCO 4 MHz off at vd0
    for (double sign : {+1.0, -1.0}) {
        StepSetup s;
        s.band = 3;
        s.vd0 = -sign * d / kKv;          // sign +1: slow VCO
        s.step = 0;
        s.step_is_lead = true;
        s.t_stop = 6e-6;   // r^1500: settled to 1e-7 of the error
        const auto run = step_response(p, t, s);
        const double f0 = 7.5e9 - sign * d;
        const double e_ss = (30 - f0 * T) / kDf;   // +200 ps slow, -200 ps fast
        CHECK_NEAR(e_ss, sign * 200e-12, 1e-15);
        CHECK_NEAR(run.pairs.back().e, e_ss, 0.01e-12);
    }
}

// The lock run ends in an error when the lock pin never rises: no band reaches the target
// (a table 20 % high), so the logic either flags cal_fail or never locks.
TEST_CASE(lock_run_fails_without_lock) {
    const std::string params = write_params("lock_none.params", tt_params());
    const std::string far = write_linear_table("lock_far.tsv", 9.0e9, 167e6, 264e6);
    std::string out, err;
    CHECK(run_main(pllmodel_main, {"lock", params, far, "--tmax", "30e-6"}, out, err) == 2);
    CHECK(out.empty());
    CHECK(!err.empty());
    CHECK(run_main(pllmodel_main, {"lock", params, far, "--tmax", "0"}, out, err) == 2);
}
