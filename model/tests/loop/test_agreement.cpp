// Agreement: the largest edge-by-edge gap as a share of the step, sign kept.
#include "../check.hpp"
#include "../signals.hpp"
#include "loop/agreement.hpp"
#include "loop/model_cli.hpp"
#include "measure_error.hpp"

#include <sstream>

namespace {

// A dump of e_ps values at 4 ns a reference edge from t0.
std::string dump(const std::string& name, const std::vector<double>& e_ps, double t0 = 20e-9, double T = 4e-9) {
    std::ostringstream s;
    s << "t_ref_s e_ps\n";
    for (size_t k = 0; k < e_ps.size(); ++k) s << t0 + static_cast<double>(k) * T << " " << e_ps[k] << "\n";
    const std::string path = work_path(name);
    write_text(path, s.str());
    return path;
}

int agree(const std::string& loop, const std::string& model, std::string& out) {
    std::string err;
    return run_main(pllmodel_main, {"agreement", loop, model}, out, err);
}

}  // namespace

TEST_CASE(agreement_known_sequences) {
    const std::string loop = dump("agr_loop.txt", {200, 100, 50, 25});
    std::string out;
    // gaps 0, +12, -10, 0: the worst is +12 ps, 6 % of the 200 ps step
    CHECK(agree(loop, dump("agr_m1.txt", {200, 112, 40, 25}, 2e-9), out) == 0);
    CHECK_NEAR(figure(out, "model_error_pct"), 6.0, 1e-9);
    CHECK(figure(out, "worst_edge") == 1);
    CHECK_NEAR(figure(out, "step_ps"), 200, 1e-9);
    // the other order: gaps 0, +8, -15, 0: the worst is -15 ps, -7.5 %
    CHECK(agree(loop, dump("agr_m2.txt", {200, 108, 35, 25}), out) == 0);
    CHECK_NEAR(figure(out, "model_error_pct"), -7.5, 1e-9);
    CHECK(figure(out, "worst_edge") == 2);
    // the arguments swapped: the gap's sign turns, and the step is the first file's
    CHECK(agree(dump("agr_m2b.txt", {200, 108, 35, 25}), loop, out) == 0);
    CHECK_NEAR(figure(out, "model_error_pct"), 7.5, 1e-9);
    // a negative step: the share is of |step|, the gap keeps its sign
    CHECK(agree(dump("agr_neg.txt", {-250, -120, -60}), dump("agr_negm.txt", {-250, -145, -55, -20}), out) == 0);
    CHECK_NEAR(figure(out, "model_error_pct"), -10.0, 1e-9);
    CHECK(figure(out, "edges") == 3);
    // the same sequence: no gap
    CHECK(agree(loop, loop, out) == 0);
    CHECK(figure(out, "model_error_pct") == 0);
}

TEST_CASE(agreement_bad_inputs_fail) {
    const std::string loop = dump("agr_loop2.txt", {200, 100, 50, 25});
    std::string out;
    CHECK(agree(loop, work_path("agr_no_such.txt"), out) == 2);
    CHECK(out.empty());
    CHECK(agree(work_path("agr_no_such.txt"), loop, out) == 2);
    // garbled: a word for a number, a short row, a missing column
    const std::string garbled = work_path("agr_garbled.txt");
    write_text(garbled, "t_ref_s e_ps\n2e-8 200\n2.4e-8 1OO\n2.8e-8 50\n3.2e-8 25\n");
    CHECK(agree(loop, garbled, out) == 2);
    const std::string short_row = work_path("agr_short.txt");
    write_text(short_row, "t_ref_s e_ps\n2e-8 200\n2.4e-8\n2.8e-8 50\n3.2e-8 25\n");
    CHECK(agree(loop, short_row, out) == 2);
    const std::string no_col = work_path("agr_nocol.txt");
    write_text(no_col, "t_ref_s phase_ps\n2e-8 200\n2.4e-8 100\n2.8e-8 50\n3.2e-8 25\n");
    CHECK(agree(loop, no_col, out) == 2);
    // the model's sequence shorter than the loop's
    CHECK(agree(loop, dump("agr_shortm.txt", {200, 100, 50}), out) == 2);
    // no step to share by
    CHECK(agree(dump("agr_zero.txt", {0, 10, 5}), dump("agr_zerom.txt", {0, 10, 5}), out) == 2);
    // one edge only
    CHECK(agree(dump("agr_one.txt", {200}), dump("agr_onem.txt", {200}), out) == 2);
    // another reference period, or a missed edge in the middle
    CHECK(agree(loop, dump("agr_period.txt", {200, 100, 50, 25}, 20e-9, 8e-9), out) == 2);
    const std::string gap = work_path("agr_gap.txt");
    write_text(gap, "t_ref_s e_ps\n2e-8 200\n2.4e-8 100\n3.2e-8 50\n3.6e-8 25\n4.0e-8 12\n");
    CHECK(agree(loop, gap, out) == 2);
    CHECK(agree(loop, loop, out) == 0);
    std::string err;
    CHECK(run_main(pllmodel_main, {"agreement", loop}, out, err) == 2);
    CHECK(run_main(pllmodel_main, {"agreemnet", loop, loop}, out, err) == 2);
    CHECK(run_main(pllmodel_main, {}, out, err) == 2);
}
