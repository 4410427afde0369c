// Phase: sign of e (fb lagging against leading), the first pair, the worst of the last N
// first and last in the window, and too few pairs.
#include "check.hpp"
#include "measure_error.hpp"
#include "phase.hpp"
#include "signals.hpp"

#include <cmath>
#include <fstream>

namespace {

const double kT = 4e-9;   // 250 MHz reference

// ref and fb clocks in one file, fb shifted by delay (s).
std::string write_ref_fb(const std::string& name, double delay, double tend) {
    const std::string path = work_path(name);
    write_wrdata(path, {"v(ref)", "v(fb)"},
                 {clock_wave(kT, 1e-9, 40e-12, 0, 1.2), clock_wave(kT, 1e-9 + delay, 40e-12, 0, 1.2)},
                 uniform_times(2e-12, tend));
    return path;
}

std::vector<double> ref_edges(size_t n) {
    std::vector<double> r;
    for (size_t k = 0; k < n; ++k) r.push_back(1e-9 + k * kT);
    return r;
}

}  // namespace

TEST_CASE(phase_fb_lagging_is_positive) {
    const std::string path = write_ref_fb("phase_lag.txt", 20e-12, 60e-9);
    std::string out, err;
    CHECK(run_pllmeasure({"phase", path, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.6", "--last", "10"},
                         out, err) == 0);
    CHECK_NEAR(figure(out, "final_error_ps"), 20, 1e-3);
    CHECK_NEAR(figure(out, "lock_error_ps"), 20, 1e-3);
    CHECK_NEAR(figure(out, "phase_step_ps"), 20, 1e-3);
    CHECK_NEAR(figure(out, "pairs"), 15, 0);
}

TEST_CASE(phase_fb_leading_is_negative) {
    const std::string path = write_ref_fb("phase_lead.txt", -20e-12, 60e-9);
    std::string out, err;
    CHECK(run_pllmeasure({"phase", path, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.6", "--last", "10"},
                         out, err) == 0);
    CHECK_NEAR(figure(out, "final_error_ps"), -20, 1e-3);
    CHECK_NEAR(figure(out, "lock_error_ps"), 20, 1e-3);
    // swapping the columns swaps the sign
    CHECK(run_pllmeasure({"phase", path, "--ref", "v(fb)", "--fb", "v(ref)", "--level", "0.6", "--last", "10"},
                         out, err) == 0);
    CHECK_NEAR(figure(out, "final_error_ps"), 20, 1e-3);
}

// A 250 ps step decaying to 2 ps: phase_step from the first pair, lock figures from the last N.
TEST_CASE(phase_step_and_settling) {
    const auto ref = ref_edges(80);
    std::vector<double> fb;
    for (size_t k = 0; k < ref.size(); ++k) fb.push_back(ref[k] + 2e-12 + 248e-12 * std::exp(-double(k) / 5));
    const auto f = phase_figures(pair_edges(ref, fb), 50);
    CHECK_NEAR(f.phase_step, 250e-12, 1e-16);
    CHECK_NEAR(f.lock_error, 2e-12 + 248e-12 * std::exp(-30.0 / 5), 1e-16);
    CHECK(f.pairs == 80);
}

// The largest |e| of the window as its first pair, then as its last, of either sign.
TEST_CASE(phase_worst_first_and_last) {
    const auto ref = ref_edges(61);
    for (int where = 0; where < 2; ++where)
        for (double sign : {1.0, -1.0}) {
            std::vector<double> e(ref.size(), 3e-12);
            e[0] = 300e-12;                                      // the step, outside the window
            e[where == 0 ? 11 : 60] = sign * 9e-12;              // first or last of the last 50
            std::vector<double> fb;
            for (size_t k = 0; k < ref.size(); ++k) fb.push_back(ref[k] + e[k]);
            const auto f = phase_figures(pair_edges(ref, fb), 50);
            CHECK_NEAR(f.lock_error, 9e-12, 1e-18);
            CHECK_NEAR(f.final_error, (49 * 3e-12 + sign * 9e-12) / 50, 1e-18);
            CHECK_NEAR(f.phase_step, 300e-12, 1e-18);
        }
}

TEST_CASE(phase_too_few_pairs) {
    const auto ref = ref_edges(50);
    CHECK_THROWS(phase_figures(pair_edges(ref, ref), 50));   // 50 pairs, need 51
    CHECK(phase_figures(pair_edges(ref, ref), 49).pairs == 50);
    const std::string path = write_ref_fb("phase_short.txt", 10e-12, 30e-9);
    std::string out, err;
    CHECK(run_pllmeasure({"phase", path, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.6"}, out, err) == 2);
    CHECK(out.empty());
}

// An fb edge more than half a reference period from every ref edge is an error.
TEST_CASE(phase_no_fb_edge_near) {
    const auto ref = ref_edges(10);
    std::vector<double> fb = ref;
    fb.erase(fb.begin() + 4);
    CHECK_THROWS(pair_edges(ref, fb));
    CHECK_THROWS(pair_edges(ref, {}));
}

TEST_CASE(phase_dump) {
    const std::string path = write_ref_fb("phase_dump.txt", 15e-12, 30e-9);
    const std::string dump = work_path("phase_dump_e.txt");
    std::string out, err;
    CHECK(run_pllmeasure({"phase", path, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.6", "--last", "3",
                          "--dump", dump}, out, err) == 0);
    std::ifstream in(dump);
    std::string header;
    std::getline(in, header);
    CHECK(header == "t_ref_s e_ps");
    double t, e;
    int rows = 0;
    while (in >> t >> e) {
        CHECK_NEAR(e, 15, 1e-3);
        ++rows;
    }
    CHECK(rows == figure(out, "pairs"));
}

// A run that ends 10 ps after a ref edge, before its fb edge (20 ps late): that edge is left
// out, not paired with the fb edge a period earlier, nor an error; at the start likewise.
TEST_CASE(phase_edges_at_the_file_ends) {
    const std::string path = work_path("phase_ends.txt");
    write_wrdata(path, {"v(ref)", "v(fb)"},
                 {clock_wave(kT, 0.1e-9, 40e-12, 0, 1.2), clock_wave(kT, 0.1e-9 + 20e-12, 40e-12, 0, 1.2)},
                 uniform_times(1e-12, 8 * kT + 0.1e-9 + 30e-12));
    std::string out, err;
    CHECK(run_pllmeasure({"phase", path, "--ref", "v(ref)", "--fb", "v(fb)", "--level", "0.6", "--last", "5"},
                         out, err) == 0);
    CHECK_NEAR(figure(out, "pairs"), 8, 0);   // ref edges at 0.12 .. 28.12 ns; 32.12 left out
    CHECK_NEAR(figure(out, "lock_error_ps"), 20, 1e-3);
    const auto ref = ref_edges(10);
    const std::vector<double> fb(ref.begin() + 1, ref.end() - 1);   // none for the first and last
    CHECK(pair_edges(ref, fb, 0.5e-9, ref.back() + 1e-9).size() == 8);
    CHECK_THROWS(pair_edges(ref, fb, 0.5e-9, ref.back() + 3e-9));       // the last could be judged
    CHECK_THROWS(pair_edges(ref, fb));
}
