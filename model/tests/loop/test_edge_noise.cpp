// Edge noise: a chain of switching stages' timing noise as the phase density at fref
// (loop/edge_noise.hpp), on stages whose answers are known by hand.
#include "../check.hpp"
#include "../signals.hpp"
#include "loop/edge_noise.hpp"
#include "loop/model_cli.hpp"
#include "measure_error.hpp"

#include <cmath>
#include <fstream>
#include <iomanip>
#include <sstream>

namespace {

const double kPi = 3.14159265358979323846;

// S_i(f) = fn(f) on a log grid from 1 kHz to 100 GHz, five points a decade (the decks').
template <class F>
Spectrum deck_grid(F fn) {
    Spectrum s;
    for (int i = 0; i <= 40; ++i) {
        const double f = 1e3 * std::pow(10.0, i / 5.0);
        s.f.push_back(f);
        s.psd.push_back(fn(f));
    }
    return s;
}

// A white stage: 4e-24 A^2/Hz, I 100 uA, slew 10 V/ns, swing 1.2 V: t_w = 60 ps, C = 10 fF.
EdgeStage white_stage(const std::string& name) {
    return {name, deck_grid([](double) { return 4e-24; }), 100e-6, 1e10, 1.2};
}

std::string write_density(const std::string& name, const Spectrum& s) {
    std::ostringstream t;
    t << "f_hz psd\n" << std::setprecision(17);
    for (size_t i = 0; i < s.f.size(); ++i) t << s.f[i] << " " << s.psd[i] << "\n";
    const std::string path = work_path(name);
    write_text(path, t.str());
    return path;
}

}  // namespace

// The white stage: S_v = S_i (t_w / C)^2 = 4e-24 x (60 ps / 10 fF)^2 = 1.44e-16 V^2/Hz at low
// f, S_t = S_v / slew^2 = 1.44e-36 s^2/Hz; its edge's variance S_i t_w / (2 I^2) = 1.2e-26 s^2
// (109.5 fs); sampled at 250 MHz the whole variance lies on [0, fref/2]: S_phi = (2 pi fref)^2
// 2 sigma^2 / fref = 8 pi^2 fref sigma^2 = 2.3687e-16 rad^2/Hz. A one-sided/two-sided slip
// (x2), the window taken as the whole swing (x4 in S_t) or the phase at the stage's own rate
// all fail by far more than the 1 % allowed.
TEST_CASE(edge_noise_white_stage_known) {
    const EdgeStage s = white_stage("a");
    CHECK_NEAR(edge_window(s), 60e-12, 1e-20);
    CHECK_NEAR(edge_cap(s), 10e-15, 1e-24);
    CHECK_NEAR(edge_voltage_psd(s, 1e3), 1.44e-16, 1e-22);
    CHECK_NEAR(edge_time_psd(s, 1e3), 1.44e-36, 1e-42);
    // the window's sinc: at f t_w = 1/2, sinc^2(pi/2) = 4 / pi^2
    CHECK_NEAR(edge_time_psd(s, 1 / 120e-12) / 1.44e-36, 4 / (kPi * kPi), 1e-3);
    const double var = edge_time_integral(s, 1e3);
    CHECK_NEAR(var, 1.2e-26, 0.005 * 1.2e-26);
    CHECK_NEAR(stage_edge_jitter(s, 1e3), std::sqrt(1.2e-26), 0.003 * std::sqrt(1.2e-26));
    const EdgeChain c{250e6, {s}};
    const double sphi = 8 * kPi * kPi * 250e6 * 1.2e-26;
    CHECK_NEAR(chain_phase_psd(c, 1e6), sphi, 0.01 * sphi);
    CHECK_NEAR(chain_phase_psd(c, 1e4), sphi, 0.01 * sphi);
    // above fref/2 the file holds the value at fref/2
    CHECK_NEAR(chain_phase_psd(c, 1e9), chain_phase_psd(c, 125e6), 1e-12 * sphi);
    CHECK_NEAR(dbc_of_sphi(chain_phase_psd(c, 1e6)), 10 * std::log10(sphi / 2), 0.05);
}

// A flicker stage, S_i = 1e-17 (1 kHz / f): at 10 kHz S_i = 1e-18, S_v = 1e-18 x 3.6e7 =
// 3.6e-11 V^2/Hz, S_t = S_v / slew^2 = 3.6e-31 s^2/Hz, S_phi = (2 pi 250 MHz)^2 S_t =
// 8.883e-13 rad^2/Hz (the folded floor is 1e-4 of it). A doubled slew quarters it.
TEST_CASE(edge_noise_flicker_stage_known) {
    EdgeStage s{"f", deck_grid([](double f) { return 1e-17 * 1e3 / f; }), 100e-6, 1e10, 1.2};
    CHECK_NEAR(edge_voltage_psd(s, 1e4), 3.6e-11, 1e-15);
    CHECK_NEAR(edge_time_psd(s, 1e4), edge_voltage_psd(s, 1e4) / 1e20, 1e-40);
    const double w = 2 * kPi * 250e6;
    const EdgeChain c{250e6, {s}};
    CHECK_NEAR(chain_phase_psd(c, 1e4), w * w * 3.6e-31, 0.002 * w * w * 3.6e-31);
    // the same current and swing at twice the slew: C halves, t_w halves: S_v the same, S_t / 4
    s.slew = 2e10;
    CHECK_NEAR(edge_voltage_psd(s, 1e4), 3.6e-11, 1e-15);
    CHECK_NEAR(chain_phase_psd(EdgeChain{250e6, {s}}, 1e4), w * w * 3.6e-31 / 4, 0.002 * w * w * 3.6e-31 / 4);
}

// Stages add in power; a zero or negative slew, current or swing, a stage twice, no stage fail.
TEST_CASE(edge_noise_stages_add_and_errors) {
    const EdgeChain one{250e6, {white_stage("a")}};
    const EdgeChain two{250e6, {white_stage("a"), white_stage("b")}};
    CHECK_NEAR(chain_phase_psd(two, 1e6), 2 * chain_phase_psd(one, 1e6), 1e-9 * chain_phase_psd(one, 1e6));
    CHECK_NEAR(chain_edge_jitter(two, 1e3), std::sqrt(2.0) * chain_edge_jitter(one, 1e3), 1e-20);
    for (double bad : {0.0, -1e10, std::nan("")}) {
        EdgeStage s = white_stage("a");
        s.slew = bad;
        CHECK_THROWS(check_stage(s));
        CHECK_THROWS(chain_phase_psd(EdgeChain{250e6, {s}}, 1e6));
        s = white_stage("a");
        s.i_edge = bad;
        CHECK_THROWS(check_stage(s));
        s = white_stage("a");
        s.swing = bad;
        CHECK_THROWS(check_stage(s));
    }
    CHECK_THROWS(chain_phase_psd(EdgeChain{250e6, {white_stage("a"), white_stage("a")}}, 1e6));
    CHECK_THROWS(chain_phase_psd(EdgeChain{250e6, {}}, 1e6));
    CHECK_THROWS(chain_phase_psd(EdgeChain{0, {white_stage("a")}}, 1e6));
}

// pllmodel edge-noise on a table of two white stages: the figures, the file in jitter's
// source format; a missing column, a bad slew, a missing density: status 2, nothing out.
TEST_CASE(edge_noise_command) {
    const std::string da = write_density("en_a.tsv", white_stage("a").s_i);
    write_density("en_b.tsv", white_stage("b").s_i);
    const std::string table = work_path("en_stages.tsv");
    write_text(table, "stage file i_a slew_v_per_s swing_v\na en_a.tsv 1e-4 1e10 1.2\nb en_b.tsv 1e-4 1e10 1.2\n");
    const std::string psd = work_path("en_div.psd");
    std::string out, err;
    CHECK(run_main(pllmodel_main, {"edge-noise", table, "--name", "div", "--out", psd, "--fref", "250e6"}, out, err) == 0);
    const double sphi = 2 * 8 * kPi * kPi * 250e6 * 1.2e-26;
    CHECK_NEAR(figure(out, "div_pn_estimate_1mhz_dbc"), 10 * std::log10(sphi / 2), 0.05);
    // the floor: what lies above fref/2, (2 / fref) 2 (1.2e-26 - 125 MHz x 1.44e-36) s^2/Hz
    const double w = 2 * kPi * 250e6;
    const double floor = w * w * 2 / 250e6 * 2 * (1.2e-26 - 125e6 * 1.44e-36);
    CHECK_NEAR(figure(out, "div_pn_estimate_floor_dbc"), 10 * std::log10(floor / 2), 0.02);
    CHECK_NEAR(figure(out, "div_edge_jitter_estimate_fs"), std::sqrt(2 * 1.2e-26) * 1e15, 0.5);
    CHECK_NEAR(figure(out, "div_a_edge_jitter_estimate_fs"), std::sqrt(1.2e-26) * 1e15, 0.4);
    CHECK_NEAR(figure(out, "div_a_cload_ff"), 10, 1e-9);
    CHECK_NEAR(figure(out, "div_b_window_ps"), 60, 1e-9);
    CHECK_NEAR(figure(out, "div_stages"), 2, 0);
    const Spectrum s = read_spectrum(psd);
    CHECK_NEAR(s.f.front(), 1e3, 1e-6);
    CHECK_NEAR(s.f.back(), 1e9, 1e-3);
    CHECK(s.f.size() == 121);
    CHECK_NEAR(s.at(1e6), sphi, 0.01 * sphi);

    const std::vector<std::string> rows = {
        "stage file i_a slew_v_per_s swing_v\na en_a.tsv 1e-4 1e10\n",            // a missing column
        "stage file i_a slew_v_per_s\na en_a.tsv 1e-4 1e10\n",                    // header short
        "stage file i_a slew_v_per_s swing_v\na en_a.tsv 1e-4 0 1.2\n",            // zero slew
        "stage file i_a slew_v_per_s swing_v\na en_a.tsv 1e-4 -1e10 1.2\n",        // negative slew
        "stage file i_a slew_v_per_s swing_v\na en_a.tsv -1e-4 1e10 1.2\n",        // negative current
        "stage file i_a slew_v_per_s swing_v\na en_a.tsv 1e-4 1e1x 1.2\n",         // garbled
        "stage file i_a slew_v_per_s swing_v\na en_none.tsv 1e-4 1e10 1.2\n",      // no density
        "stage file i_a slew_v_per_s swing_v\n",                                   // no stage
        "stage file i_a slew_v_per_s swing_v\na en_a.tsv 1e-4 1e10 1.2\na en_a.tsv 1e-4 1e10 1.2\n",
        "",
    };
    int k = 0;
    for (const auto& text : rows) {
        const std::string bad = work_path("en_bad" + std::to_string(k++) + ".tsv");
        write_text(bad, text);
        out.clear();
        CHECK(run_main(pllmodel_main, {"edge-noise", bad, "--name", "div", "--out", psd, "--fref", "250e6"}, out, err) == 2);
        CHECK(out.empty());
    }
    const std::vector<std::vector<std::string>> bad_args = {
        {"edge-noise", table, "--name", "div", "--out", psd},                            // no fref
        {"edge-noise", table, "--out", psd, "--fref", "250e6"},                          // no name
        {"edge-noise", table, "--name", "Div X", "--out", psd, "--fref", "250e6"},
        {"edge-noise", table, "--name", "div", "--out", psd, "--fref", "250e6", "--fa", "1e2"},   // not covered
        {"edge-noise", work_path("en_none_table.tsv"), "--name", "div", "--out", psd, "--fref", "250e6"},
        {"edge-noise", "--name", "div", "--out", psd, "--fref", "250e6"},
    };
    for (const auto& args : bad_args) {
        out.clear();
        CHECK(run_main(pllmodel_main, args, out, err) == 2);
        CHECK(out.empty());
    }
    (void)da;
}
