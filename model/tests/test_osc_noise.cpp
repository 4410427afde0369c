// The oscillator's phase noise from the ISF and the frozen points' noise: white noise of a
// fixed direction gives S_i Gamma_rms^2 / (q_max^2 w^2); 1/f noise rises through Gamma's
// dc value; the pair's steering sign; ngspice raw files read, garbled ones fail.
#include "check.hpp"
#include "measure_error.hpp"
#include "osc_noise.hpp"
#include "signals.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>

namespace {

const double kPi = 3.14159265358979323846;
const double kF0 = 7.5e9, kQmax = 5e-13;

// An ISF from its series: Gamma(x) = dc + a1 cos x + b1 sin x.
Isf isf_of(double dc, double a1, double b1) {
    Isf f;
    f.f0 = kF0;
    f.qmax = kQmax;
    f.coef = {dc, a1, b1};
    return f;
}

// M frozen points with v(outp,outn) = cos x, x = 2 pi (u + 3/4), u = (i + off) / M
std::vector<FrozenPoint> points(size_t m, double off = 0) {
    std::vector<FrozenPoint> p;
    for (size_t i = 0; i < m; ++i) {
        const double u = (static_cast<double>(i) + off) / static_cast<double>(m);
        p.push_back({u, std::cos(2 * kPi * (u + 0.75))});
    }
    return p;
}

// One device `dev` with density d(f) at every point, 5 points a decade from 1 kHz to 100 GHz.
std::vector<PointNoise> noise_of(size_t m, const std::string& dev, double (*d)(double)) {
    PointNoise p;
    for (int i = 0; i <= 40; ++i) p.f.push_back(1e3 * std::pow(10.0, i / 5.0));
    for (double f : p.f) p.total[dev].push_back(d(f));
    return std::vector<PointNoise>(m, p);
}

double white(double) { return 1e-22; }
double one_over_f(double f) { return 1e-16 / f; }

}  // namespace

// White, not steered, Gamma = -sin x: L(1 MHz) = 10 log10(S Gamma_rms^2 / (2 q_max^2 w^2))
// within 0.01 dB (Gamma_rms^2 = 1/2); a factor 2 (one- or two-sided) is 3 dB.
TEST_CASE(osc_pn_white_fixed_direction) {
    const auto pts = points(32);
    const auto pn = osc_phase_noise(isf_of(0, 0, -1), pts, noise_of(32, "n.xosc.xcoil.ra", white), OscPnOptions{});
    const double w = 2 * kPi * 1e6;
    const double expect = 1e-22 * 0.5 / (kQmax * kQmax * w * w);
    CHECK_NEAR(10 * std::log10(sphi_at(pn.f, pn.total, 1e6) / expect), 0, 0.01);
    CHECK_NEAR(10 * std::log10(sphi_at(pn.f, pn.group.at("coil"), 1e7) / (expect / 100)), 0, 0.01);
    CHECK(pn.f.front() <= 1e3 && pn.f.back() >= 1e9);
}

// 1/f noise K/f, Gamma = 0.1 - sin x: the dc value carries it up,
// S_phi = (0.01 K/df + 2 |G_1|^2 K/f0) / (q_max^2 w^2), |G_1|^2 = 1/4.
TEST_CASE(osc_pn_flicker_through_dc) {
    const auto pts = points(32);
    const auto pn = osc_phase_noise(isf_of(0.1, 0, -1), pts, noise_of(32, "n.xosc.xcore.xm1.x", one_over_f),
                                    OscPnOptions{});
    for (double df : {1e4, 1e6}) {
        const double w = 2 * kPi * df;
        const double expect = (0.01 * 1e-16 / df + 2 * 0.25 * 1e-16 / kF0) / (kQmax * kQmax * w * w);
        CHECK_NEAR(sphi_at(pn.f, pn.total, df) / expect, 1, 0.005);
    }
    CHECK(pn.group.count("pair") == 1);
}

// Steered (a tail device): its share flips with v(outp,outn) = cos x, so against
// Gamma = -cos x (in phase with the steering) the dc value is mean(|cos x|) = 2/pi and
// 1/f noise rises with it; against Gamma = -sin x it has none.
// (points half a step off the crossings, where a steered share is zero anyway)
TEST_CASE(osc_pn_steered_sign) {
    const auto pts = points(32, 0.5);
    const auto in_phase = osc_phase_noise(isf_of(0, -1, 0), pts, noise_of(32, "n.xosc.xcore.xmt.x", one_over_f),
                                          OscPnOptions{});
    const double w = 2 * kPi * 1e4;
    double c0 = 0;   // the sampled mean of |cos x|
    for (const auto& p : pts) c0 += std::fabs(p.vdiff) / 32;
    CHECK_NEAR(c0, 2 / kPi, 0.002);
    const double low = c0 * c0 * 1e-16 / 1e4 / (kQmax * kQmax * w * w);
    CHECK_NEAR(sphi_at(in_phase.f, in_phase.total, 1e4) / low, 1, 0.01);
    CHECK(in_phase.has_tail);
    CHECK_NEAR(in_phase.tail_gamma_eff_dc, c0, 0.002);   // alpha's rms is 1 here
    const auto quad = osc_phase_noise(isf_of(0, 0, -1), pts, noise_of(32, "n.xosc.xcore.xmt.x", one_over_f),
                                      OscPnOptions{});
    CHECK(sphi_at(quad.f, quad.total, 1e4) < 1e-3 * low);
    // not steered, the same device path under another group: no sign flip, dc = 0
    const auto fixed = osc_phase_noise(isf_of(0, -1, 0), pts, noise_of(32, "n.xosc.xcoil.ra", one_over_f),
                                       OscPnOptions{});
    CHECK(sphi_at(fixed.f, fixed.total, 1e4) < 1e-3 * low);
}

// A raw file: binary read back; a device total with its mechanisms; the sum check; garbled
// files and a count mismatch fail.
TEST_CASE(osc_pn_raw_files) {
    const std::string path = work_path("osc_noise_t.raw");
    auto write_raw = [&](const std::vector<std::string>& names, const std::vector<std::vector<double>>& rows, bool cut) {
        std::ofstream o(path, std::ios::binary);
        o << "Title: t\nDate: d\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: " << names.size()
          << "\nNo. Points: " << rows.size() << "\nVariables:\n";
        for (size_t i = 0; i < names.size(); ++i) o << "\t" << i << "\t" << names[i] << "\tnotype\n";
        o << "Binary:\n";
        for (size_t r = 0; r < rows.size(); ++r)
            for (size_t c = 0; c < (cut && r + 1 == rows.size() ? 1 : rows[r].size()); ++c)
                o.write(reinterpret_cast<const char*>(&rows[r][c]), sizeof(double));
    };
    const std::vector<std::string> names{"frequency", "onoise_n.a.m", "onoise_n.a.m_flicker", "onoise_r.b.r",
                                         "onoise_spectrum"};
    // devices a (3e-12, of which flicker 1e-12 at 1 kHz) and b (4e-12): total 5e-12
    const std::vector<std::vector<double>> rows{{1e3, 3e-12, 1e-12, 4e-12, 5e-12}, {1e4, 3e-12, 0.3e-12, 4e-12, 5e-12}};
    write_raw(names, rows, false);
    const auto p = point_noise(read_raw(path));
    CHECK(p.total.size() == 2);
    CHECK_NEAR(p.total.at("n.a.m")[0], 9e-24, 1e-30);
    CHECK_NEAR(p.flicker.at("n.a.m")[0], 1e-24, 1e-30);
    CHECK_NEAR(p.f[1], 1e4, 0);
    // the totals do not sum to the spectrum: garbled
    auto bad = rows;
    bad[1][4] = 7e-12;
    write_raw(names, bad, false);
    CHECK_THROWS(point_noise(read_raw(path)));
    // cut short
    write_raw(names, rows, true);
    CHECK_THROWS(read_raw(path));
    write_text(path, "Title: t\nNo. Variables: 2\nNo. Points: 1\n");
    CHECK_THROWS(read_raw(path));
    CHECK_THROWS(read_raw(work_path("osc_noise_none.raw")));
    // 31 points of noise for 32 frozen points
    CHECK_THROWS(osc_phase_noise(isf_of(0, 0, -1), points(32), noise_of(31, "n.x", white), OscPnOptions{}));
    // through the command: a missing noise folder fails with nothing on stdout
    std::string out, err;
    CHECK(run_pllmeasure({"osc-pn", work_path("no_such_dir"), "--wave", work_path("isf_wave.tsv"), "--kicks",
                          work_path("isf_kicks.tsv"), "--points", path, "--ldiff", "1e-9", "--power-w", "4e-3"},
                         out, err) == 2);
    CHECK(out.empty());
}
