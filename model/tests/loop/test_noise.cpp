// Noise: the output phase noise by source and the jitter ESTIMATE (loop/noise.hpp), on
// densities whose integrals and shaping are known by hand.
#include "../check.hpp"
#include "../signals.hpp"
#include "loop/model_cli.hpp"
#include "loop/noise.hpp"
#include "loop/response.hpp"
#include "loop_cases.hpp"
#include "measure_error.hpp"

#include <cmath>
#include <fstream>
#include <iomanip>
#include <sstream>

namespace {

const double kPi = 3.14159265358979323846;

// A density on a log grid from fa to fb, `per_decade` points a decade, S(f) = fn(f).
template <class F>
Spectrum grid(double fa, double fb, int per_decade, F fn) {
    Spectrum s;
    const int n = static_cast<int>(std::ceil(std::log10(fb / fa) * per_decade));
    for (int i = 0; i <= n; ++i) {
        const double f = fa * std::pow(fb / fa, static_cast<double>(i) / n);
        s.f.push_back(f);
        s.psd.push_back(fn(f));
    }
    return s;
}

std::string write_density(const std::string& name, const Spectrum& s) {
    std::ostringstream t;
    t << "f_hz psd\n" << std::setprecision(17);
    for (size_t i = 0; i < s.f.size(); ++i) t << s.f[i] << "\t" << s.psd[i] << "\n";
    const std::string path = work_path(name);
    write_text(path, t.str());
    return path;
}

// The plan's loop at tt (Icp 22.4 uA, R 38 kohm, C1 18 pF, C2h 0.6 pF, N 30) at 264 MHz/V.
Loop tt_loop() { return loop_at(tt_params(), 264e6); }

}  // namespace

// L(f) = -100 dBc/Hz flat is S_phi = 2e-10 rad^2/Hz (one-sided, twice L); over 10 kHz to
// 100 MHz sigma^2 = 2e-10 (1e8 - 1e4) = 0.019998 rad^2, sigma = 0.141414 rad, and at
// f0 = 7.5 GHz the jitter is sigma / (2 pi f0) = 3.0009 ps. With L taken as S_phi the
// answer is 2.12 ps (a factor sqrt 2), as cycles 2 pi x 3.0 ps, as two-sided 4.24 ps.
TEST_CASE(noise_flat_known_integral) {
    CHECK_NEAR(sphi_of_dbc(-100), 2e-10, 1e-22);
    CHECK_NEAR(dbc_of_sphi(2e-10), -100, 1e-9);
    const Spectrum flat = grid(1e3, 1e9, 5, [](double) { return sphi_of_dbc(-100); });
    const double var = integrate_log([&](double f) { return flat.at(f); }, 1e4, 1e8);
    // the trapezoid in ln f at 100 points a decade: S f grows by e^h a step, error h^2/12 = 4.4e-5
    CHECK_NEAR(var, 2e-10 * (1e8 - 1e4), 1e-4 * var);
    // no loop to speak of: a pump of 1 fA leaves |1/(1 + T)|^2 within 1e-3 of 1 above 10 kHz
    LoopParams p = tt_params();
    p.Icp = 1e-15;
    const Loop open = loop_at(p, 264e6);
    const JitterEstimate e = jitter_estimate(open, 250e6, {{NoiseKind::vco, flat}}, 1e4, 1e8);
    CHECK_NEAR(e.f0, 7.5e9, 1e-3);
    CHECK_NEAR(e.sigma, std::sqrt(0.019998), 1e-3 * 0.1414);
    CHECK_NEAR(e.jitter() * 1e12, 0.1414142 / (2 * kPi * 7.5e9) * 1e12, 0.005);
    CHECK_NEAR(e.jitter() * 1e12, 3.0009, 0.005);
    CHECK_NEAR(e.jitter_source(0), e.jitter(), 1e-18);
}

// A power law: S = a / f^2 integrates to a (1/f1 - 1/f2); log-log interpolation is exact on
// it and the trapezoid in ln f at 100 points a decade is within 1e-4.
TEST_CASE(noise_power_law_integral) {
    const double a = 1e-2;   // rad^2 Hz: S = 1e-14 rad^2/Hz at 1 MHz
    const Spectrum s = grid(1e4, 1e8, 2, [&](double f) { return a / (f * f); });
    CHECK_NEAR(s.at(3.3e5), a / (3.3e5 * 3.3e5), 1e-9 * a / (3.3e5 * 3.3e5));
    const double var = integrate_log([&](double f) { return s.at(f); }, 1e4, 1e8);
    CHECK_NEAR(var, a * (1 / 1e4 - 1 / 1e8), 1e-4 * var);
    // a part of the band, ends off the grid
    const double part = integrate_log([&](double f) { return s.at(f); }, 2e4, 3e6);
    CHECK_NEAR(part, a * (1 / 2e4 - 1 / 3e6), 1e-4 * part);
}

// A 1/f^2 oscillator in the loop: far inside the bandwidth the output lies below the open
// loop by |T|^2 (T = G/N, the gain around the loop, 5.4e3 at 10 kHz here), far outside it
// equals the open loop within 1 %.
TEST_CASE(noise_vco_suppressed_in_band) {
    const Loop l = tt_loop();
    const NoiseSource vco{NoiseKind::vco, grid(1e3, 1e9, 10, [](double f) { return 2e-10 * (1e6 / f) * (1e6 / f); })};
    const double f_in = 1e4, f_out = 1e8;
    const double t_in = std::abs(l.T(cplx(0, 2 * kPi * f_in)));
    CHECK(t_in > 1e3);
    const double ratio_in = output_psd(l, vco, f_in) / vco.psd.at(f_in);
    CHECK_NEAR(ratio_in * t_in * t_in, 1, 0.01);
    const double ratio_out = output_psd(l, vco, f_out) / vco.psd.at(f_out);
    CHECK_NEAR(ratio_out, 1, 0.01);
    // a narrower loop (half the pump) suppresses less in band: by |T|^2, T halved
    LoopParams p = tt_params();
    p.Icp /= 2;
    const Loop half = loop_at(p, 264e6);
    CHECK_NEAR(output_psd(half, vco, f_in) / output_psd(l, vco, f_in), 4, 0.04);
}

// Reference and divider noise: N^2 in band (|H| -> N), rolled off outside; the same shaping.
TEST_CASE(noise_ref_times_n_squared) {
    const Loop l = tt_loop();
    const Spectrum flat = grid(1e3, 1e9, 5, [](double) { return 1e-15; });
    const NoiseSource ref{NoiseKind::ref, flat}, div{NoiseKind::div, flat};
    CHECK_NEAR(output_psd(l, ref, 1e4) / 1e-15, 900, 9);
    CHECK_NEAR(output_psd(l, div, 1e4), output_psd(l, ref, 1e4), 1e-30);
    CHECK(output_psd(l, ref, 1e8) < 0.01 * 900 * 1e-15);
    // N = 60: four times the in-band output
    LoopParams p = tt_params();
    p.N = 60;
    const Loop l60 = loop_at(p, 264e6);
    CHECK_NEAR(output_psd(l60, ref, 1e4) / output_psd(l, ref, 1e4), 4, 0.04);
}

// The pump: in band the output is (2 pi / (2 Icp))^2 N^2 S_id (the differential pump's
// signal is i_d = 2 Icp phi / 2 pi), so it scales as 1 / Icp^2; 22.4 uA, N 30 and
// S_id = 1e-24 A^2/Hz give 1.77e-11 rad^2/Hz at 10 kHz (a single-ended factor would give 4x).
TEST_CASE(noise_pump_known_and_inverse_icp_squared) {
    const Loop l = tt_loop();
    const NoiseSource pump{NoiseKind::pump, grid(1e3, 1e9, 5, [](double) { return 1e-24; })};
    const double expect = std::pow(2 * kPi / (2 * 22.4e-6), 2) * 900 * 1e-24;
    CHECK_NEAR(expect, 1.770e-11, 0.005e-11);
    CHECK_NEAR(output_psd(l, pump, 1e4), expect, 0.01 * expect);
    // twice the pump: a quarter of the in-band output (both orders: the smaller pump is 4x)
    LoopParams p = tt_params();
    p.Icp *= 2;
    const Loop big = loop_at(p, 264e6);
    CHECK_NEAR(output_psd(big, pump, 1e4) / output_psd(l, pump, 1e4), 0.25, 0.0025);
    CHECK_NEAR(output_psd(l, pump, 1e4) / output_psd(big, pump, 1e4), 4, 0.04);
}

// The pump's current and the filter's voltage at vd are one path: a current density S_id
// gives vd the density S_id |Z|^2 (Z the half circuit, vd = i_d Z), and as a res source
// that must give the same output at every frequency and the same jitter.
TEST_CASE(noise_pump_and_res_agree_through_z) {
    const Loop l = tt_loop();
    const auto s_id = [](double f) { return 1e-24 * (1 + 1e5 / f); };
    const NoiseSource pump{NoiseKind::pump, grid(1e3, 1e9, 40, s_id)};
    const NoiseSource res{NoiseKind::res, grid(1e3, 1e9, 40, [&](double f) {
                              return s_id(f) * std::norm(l.lf.Z(cplx(0, 2 * kPi * f)));
                          })};
    for (double f : {1e4, 2.3e5, 1e6, 3e6, 7e6, 5e7})
        CHECK_NEAR(output_psd(l, res, f) / output_psd(l, pump, f), 1, 0.005);
    const auto a = jitter_estimate(l, 250e6, {pump}, 1e4, 1e8), b = jitter_estimate(l, 250e6, {res}, 1e4, 1e8);
    CHECK_NEAR(b.sigma / a.sigma, 1, 0.005);
}

// Sources add as powers; the estimate names each one in its order, both orders.
TEST_CASE(noise_sources_add_in_power) {
    const Loop l = tt_loop();
    const NoiseSource vco{NoiseKind::vco, grid(1e3, 1e9, 10, [](double f) { return 2e-10 * std::pow(1e6 / f, 2); })};
    const NoiseSource ref{NoiseKind::ref, grid(1e3, 1e9, 5, [](double) { return 3e-15; })};
    const auto a = jitter_estimate(l, 250e6, {vco, ref}, 1e4, 1e8);
    const auto b = jitter_estimate(l, 250e6, {ref, vco}, 1e4, 1e8);
    const auto va = jitter_estimate(l, 250e6, {vco}, 1e4, 1e8), ra = jitter_estimate(l, 250e6, {ref}, 1e4, 1e8);
    CHECK_NEAR(a.sigma, std::hypot(va.sigma, ra.sigma), 1e-12);
    CHECK_NEAR(a.sigma, b.sigma, 1e-15);
    CHECK_NEAR(a.sigma_source[0], b.sigma_source[1], 1e-15);
    CHECK_NEAR(a.sigma_source[1], b.sigma_source[0], 1e-15);
    CHECK(a.sigma_source[0] != a.sigma_source[1]);
    CHECK_NEAR(total_output_psd(l, {vco, ref}, 1e6), output_psd(l, vco, 1e6) + output_psd(l, ref, 1e6), 1e-30);
}

TEST_CASE(noise_errors) {
    const Loop l = tt_loop();
    const NoiseSource ok{NoiseKind::vco, grid(1e4, 1e8, 5, [](double) { return 1e-12; })};
    CHECK_THROWS(jitter_estimate(l, 250e6, {ok}, 1e8, 1e4));   // f1 >= f2
    CHECK_THROWS(jitter_estimate(l, 250e6, {ok}, 1e6, 1e6));
    CHECK_THROWS(jitter_estimate(l, 250e6, {ok}, 0, 1e6));
    CHECK_THROWS(jitter_estimate(l, 250e6, {}, 1e4, 1e8));     // no source
    CHECK_THROWS(jitter_estimate(l, 250e6, {ok}, 1e3, 1e8));   // not covered below
    CHECK_THROWS(jitter_estimate(l, 250e6, {ok}, 1e4, 2e8));   // nor above
    CHECK(jitter_estimate(l, 250e6, {ok}, 1e4, 1e8).sigma > 0);
    CHECK_THROWS(ok.psd.at(9e3));
    const NoiseSource empty{NoiseKind::vco, Spectrum{}};
    CHECK_THROWS(jitter_estimate(l, 250e6, {empty}, 1e4, 1e8));
    NoiseSource neg = ok;
    neg.psd.psd[2] = -1e-12;
    CHECK_THROWS(jitter_estimate(l, 250e6, {neg}, 1e4, 1e8));
    NoiseSource falling = ok;
    std::swap(falling.psd.f[1], falling.psd.f[2]);
    CHECK_THROWS(jitter_estimate(l, 250e6, {falling}, 1e4, 1e8));
    CHECK_THROWS(noise_kind("osc"));
    CHECK(noise_kind("pump") == NoiseKind::pump);
    // files: good, then missing, no header, garbled number, a short row, one row, empty
    const std::string good = write_density("nz_good.tsv", ok.psd);
    CHECK_NEAR(read_spectrum(good).at(1e6), 1e-12, 1e-21);
    CHECK_THROWS(read_spectrum(work_path("nz_missing.tsv")));
    write_text(work_path("nz_nohead.tsv"), "1e4 1e-12\n1e8 1e-12\n");
    CHECK_THROWS(read_spectrum(work_path("nz_nohead.tsv")));
    write_text(work_path("nz_garbled.tsv"), "f_hz psd\n1e4 1e-12\n1e6 1e-1x\n1e8 1e-12\n");
    CHECK_THROWS(read_spectrum(work_path("nz_garbled.tsv")));
    write_text(work_path("nz_short.tsv"), "f_hz psd\n1e4 1e-12\n1e6\n1e8 1e-12\n");
    CHECK_THROWS(read_spectrum(work_path("nz_short.tsv")));
    write_text(work_path("nz_one.tsv"), "f_hz psd\n1e4 1e-12\n");
    CHECK_THROWS(read_spectrum(work_path("nz_one.tsv")));
    write_text(work_path("nz_empty.tsv"), "");
    CHECK_THROWS(read_spectrum(work_path("nz_empty.tsv")));
    write_text(work_path("nz_zero.tsv"), "f_hz psd\n1e4 1e-12\n1e8 0\n");
    CHECK_THROWS(read_spectrum(work_path("nz_zero.tsv")));
}

// pllmodel jitter: a flat -100 dBc/Hz oscillator through a loop of 1 fA has 3.0009 ps; the
// lock point is response's; the figures by source add in power; bad inputs fail with nothing out.
TEST_CASE(noise_jitter_command) {
    LoopParams p = tt_params();
    const std::string table = write_linear_table("nz_264.tsv", 7.5e9, 167e6, 264e6);
    const std::string params = write_params("nz_tt.params", p);
    p.Icp = 1e-15;
    const std::string weak = write_params("nz_weak.params", p);
    const std::string vco = write_density("nz_vco_flat.tsv", grid(1e3, 1e9, 5, [](double) { return sphi_of_dbc(-100); }));
    std::string out, err;
    CHECK(run_main(pllmodel_main, {"jitter", weak, table, "--source", "vco:" + vco}, out, err) == 0);
    CHECK_NEAR(figure(out, "jitter_estimate_ps"), 3.0009, 0.005);
    CHECK_NEAR(figure(out, "jitter_estimate_vco_ps"), 3.0009, 0.005);
    CHECK_NEAR(figure(out, "phase_noise_estimate_1mhz_dbc"), -100, 0.01);
    CHECK(out.find("jitter_ps") == std::string::npos);
    // a narrower band: sqrt of the width's ratio
    CHECK(run_main(pllmodel_main, {"jitter", weak, table, "--source", "vco:" + vco, "--f1", "1e6", "--f2", "2.5e7"}, out, err) == 0);
    CHECK_NEAR(figure(out, "jitter_estimate_ps"), 3.0009 * std::sqrt(2.4e7 / (1e8 - 1e4)), 0.003);

    // the real loop at the table's lock point: Kv 264 MHz/V, the pump and a resistor source
    const std::string pump = write_density("nz_pump.tsv", grid(1e3, 1e9, 5, [](double) { return 4e-23; }));
    const std::string res = write_density("nz_res.tsv", grid(1e3, 1e9, 5, [](double) { return 1.2e-15; }));
    const std::string dump = work_path("nz_dump.tsv");
    CHECK(run_main(pllmodel_main, {"jitter", params, table, "--source", "pump:" + pump, "--source", "res:" + res,
                                   "--pump-duty", "0.025", "--dump", dump},
                   out, err) == 0);
    CHECK_NEAR(figure(out, "kv_lock_mhz_per_v"), 264, 1e-6);
    CHECK_NEAR(figure(out, "vd_lock_v"), 0, 1e-9);
    const double jp = figure(out, "jitter_estimate_pump_ps"), jr = figure(out, "jitter_estimate_res_ps");
    CHECK_NEAR(figure(out, "jitter_estimate_ps"), std::hypot(jp, jr), 1e-9);
    // the duty scales the pump's power: 0.025 x 4e-23 = 1e-24 A^2/Hz, the known in-band figure
    const Loop l = tt_loop();
    const auto direct = jitter_estimate(l, 250e6, {{NoiseKind::pump, grid(1e3, 1e9, 5, [](double) { return 1e-24; })}}, 1e4, 1e8);
    CHECK_NEAR(jp, direct.jitter() * 1e12, 1e-6 * jp);
    std::string sp, sr;
    CHECK(run_main(pllmodel_main, {"jitter", params, table, "--source", "res:" + res, "--source", "pump:" + pump,
                                   "--pump-duty", "0.025"}, sr, err) == 0);
    CHECK_NEAR(figure(sr, "jitter_estimate_pump_ps"), jp, 1e-12);   // order of the sources
    CHECK_NEAR(figure(sr, "jitter_estimate_res_ps"), jr, 1e-12);
    // trim code 3: the pump at 11/9, its in-band share (9/11)^2; the dump's header and rows
    CHECK(run_main(pllmodel_main, {"jitter", params, table, "--source", "pump:" + pump, "--trim", "3", "--pump-duty", "0.025"},
                   sp, err) == 0);
    CHECK(figure(sp, "jitter_estimate_pump_ps") < jp);
    std::ifstream d(dump);
    std::string head;
    std::getline(d, head);
    CHECK(head == "f_hz total pump res");
    double f, tot, a, b;
    CHECK(static_cast<bool>(d >> f >> tot >> a >> b));
    CHECK_NEAR(f, 1e4, 1e-6);
    CHECK_NEAR(tot, a + b, 1e-7 * tot);   // 8 digits in the file

    // failures: nothing on out
    const std::vector<std::vector<std::string>> bad = {
        {"jitter", params, table},                                            // no source
        {"jitter", params, table, "--source", "vco"},                         // no file
        {"jitter", params, table, "--source", "osc:" + vco},                  // unknown kind
        {"jitter", params, table, "--source", "vco:" + work_path("nz_none.tsv")},
        {"jitter", params, table, "--source", "vco:" + vco, "--source", "vco:" + vco},   // twice
        {"jitter", params, table, "--source", "vco:" + vco, "--f1", "1e8", "--f2", "1e4"},
        {"jitter", params, table, "--source", "vco:" + vco, "--f2", "2e9"},   // not covered
        {"jitter", params, table, "--source", "pump:" + pump, "--pump-duty", "0"},
        {"jitter", params, table, "--source", "pump:" + pump, "--pump-duty", "1.5"},
        {"jitter", params, table, "--source", "vco:" + vco, "--f1", "abc"},
        {"jitter", params, "--source", "vco:" + vco},                         // no table
        {"jitter", params, table, "--source", "vco:" + vco, "--bogus", "1"},
    };
    for (const auto& args : bad) {
        out.clear();
        CHECK(run_main(pllmodel_main, args, out, err) == 2);
        CHECK(out.empty());
    }
}

// The bridge taps: v(vbp, vbn) acts as -vd, so a taps density reaches the output phase
// through res's path, |(2 pi Kv / s) / (1 + T)|^2, at every frequency. With no loop to speak
// of (a pump of 1 fA) a flat S_t = (100 nV)^2/Hz gives S_phi = S_t (Kv / f)^2, and over
// 10 kHz to 100 MHz sigma^2 = S_t Kv^2 (1/f1 - 1/f2) = 1e-14 (264e6)^2 (1e-4 - 1e-8) =
// 0.069689 rad^2: sigma = 0.26399 rad, 5.6020 ps at 7.5 GHz. A gain of 2 (vbp and vbn each
// counted as a whole vd) would read 11.2 ps, a density taken as rms sqrt 2 off; L at 1 MHz is
// S_t (Kv / 1 MHz)^2 / 2, -94.58 dBc/Hz.
TEST_CASE(noise_taps_known_integral) {
    CHECK(noise_kind("taps") == NoiseKind::taps);
    CHECK(kind_name(NoiseKind::taps) == "taps");
    CHECK_NEAR(kTapsGain, -1, 0);
    const Loop l = tt_loop();
    for (double f : {1e4, 3.1e5, 1e6, 2.6e6, 1e7, 1e8})
        CHECK_NEAR(noise_transfer(l, NoiseKind::taps, f) / noise_transfer(l, NoiseKind::res, f), 1, 1e-12);
    // in band the loop takes it down by |T|^2, out of band it is the open path (Kv / f)^2
    const double t10k = std::abs(l.T(cplx(0, 2 * kPi * 1e4)));
    CHECK_NEAR(noise_transfer(l, NoiseKind::taps, 1e4) * t10k * t10k / std::pow(264e6 / 1e4, 2), 1, 0.01);
    CHECK_NEAR(noise_transfer(l, NoiseKind::taps, 1e8) / std::pow(264e6 / 1e8, 2), 1, 0.01);

    const double st = 1e-14, kv = 264e6;
    const double var = st * kv * kv * (1 / 1e4 - 1 / 1e8);
    CHECK_NEAR(var, 0.069689, 1e-5);
    const double ps = std::sqrt(var) / (2 * kPi * 7.5e9) * 1e12;
    CHECK_NEAR(ps, 5.6020, 5e-4);
    LoopParams p = tt_params();
    p.Icp = 1e-15;
    const Loop open = loop_at(p, kv);
    const Spectrum flat = grid(1e3, 1e9, 5, [&](double) { return st; });
    const JitterEstimate e = jitter_estimate(open, 250e6, {{NoiseKind::taps, flat}}, 1e4, 1e8);
    CHECK_NEAR(e.sigma * e.sigma, var, 1e-4 * var);
    CHECK_NEAR(e.jitter() * 1e12, ps, 1e-3 * ps);

    // the command: the taps' share by name, its L at 1 MHz, and its column in the dump
    const std::string table = write_linear_table("nz_taps_264.tsv", 7.5e9, 167e6, kv);
    const std::string weak = write_params("nz_taps_weak.params", p);
    const std::string taps = write_density("nz_taps_flat.tsv", flat);
    const std::string dump = work_path("nz_taps_dump.tsv");
    std::string out, err;
    CHECK(run_main(pllmodel_main, {"jitter", weak, table, "--source", "taps:" + taps, "--dump", dump}, out, err) == 0);
    CHECK_NEAR(figure(out, "jitter_estimate_taps_ps"), ps, 1e-3 * ps);
    CHECK_NEAR(figure(out, "jitter_estimate_ps"), ps, 1e-3 * ps);
    CHECK_NEAR(figure(out, "phase_noise_estimate_1mhz_dbc"), dbc_of_sphi(st * std::pow(kv / 1e6, 2)), 0.01);
    CHECK_NEAR(figure(out, "phase_noise_estimate_1mhz_dbc"), -94.58, 0.01);
    std::ifstream d(dump);
    std::string head;
    std::getline(d, head);
    CHECK(head == "f_hz total taps");

    // beside the filter's resistors, the same density as res: each share equal, the total
    // sqrt 2 of either (independent sources add in power)
    const std::string params = write_params("nz_taps_tt.params", tt_params());
    CHECK(run_main(pllmodel_main, {"jitter", params, table, "--source", "res:" + taps, "--source", "taps:" + taps}, out, err) == 0);
    const double jr = figure(out, "jitter_estimate_res_ps"), jt = figure(out, "jitter_estimate_taps_ps");
    CHECK(jt > 0);
    CHECK_NEAR(jt / jr, 1, 1e-12);
    CHECK_NEAR(figure(out, "jitter_estimate_ps"), std::sqrt(2) * jt, 1e-9 * jt);
}

// An estimate with a source left out prints nothing: --require names the kinds that must be
// given (benches/jitter.sh requires all six), and a garbled taps file fails the command.
TEST_CASE(noise_require_and_garbled_taps) {
    const std::string table = write_linear_table("nz_req_264.tsv", 7.5e9, 167e6, 264e6);
    const std::string params = write_params("nz_req_tt.params", tt_params());
    const Spectrum flat = grid(1e3, 1e9, 5, [](double) { return 1e-14; });
    const std::string f = write_density("nz_req_flat.tsv", flat);
    std::vector<std::string> five = {"jitter", params, table};
    for (const char* k : {"vco", "ref", "div", "pump", "res"}) {
        five.push_back("--source");
        five.push_back(std::string(k) + ":" + f);
    }
    std::vector<std::string> six = five;
    six.push_back("--source");
    six.push_back("taps:" + f);
    const std::string all = "vco,ref,div,pump,res,taps";
    std::string out, err;
    CHECK(run_main(pllmodel_main, [&] { auto a = six; a.push_back("--require"); a.push_back(all); return a; }(), out, err) == 0);
    CHECK(figure(out, "jitter_estimate_taps_ps") > 0);
    CHECK(figure(out, "jitter_estimate_ps") > 0);
    // five of six, each left out in turn: exit 2, nothing on out
    for (size_t drop = 0; drop < 6; ++drop) {
        std::vector<std::string> a = {"jitter", params, table};
        for (size_t k = 0; k < 6; ++k)
            if (k != drop) {
                a.push_back(six[3 + 2 * k]);
                a.push_back(six[4 + 2 * k]);
            }
        a.push_back("--require");
        a.push_back(all);
        out.clear();
        CHECK(run_main(pllmodel_main, a, out, err) == 2);
        CHECK(out.empty());
    }
    // an unknown kind in the list fails too
    out.clear();
    CHECK(run_main(pllmodel_main, [&] { auto a = six; a.push_back("--require"); a.push_back("vco,tap"); return a; }(), out, err) == 2);
    CHECK(out.empty());
    // garbled, headless, short and missing taps files
    write_text(work_path("nz_taps_garbled.tsv"), "f_hz psd\n1e3 1e-14\n1e6 1.2e-1q\n1e9 1e-14\n");
    write_text(work_path("nz_taps_nohead.tsv"), "1e3 1e-14\n1e9 1e-14\n");
    write_text(work_path("nz_taps_short.tsv"), "f_hz psd\n1e3 1e-14\n1e6\n1e9 1e-14\n");
    write_text(work_path("nz_taps_narrow.tsv"), "f_hz psd\n1e5 1e-14\n1e9 1e-14\n");
    for (const char* bad : {"nz_taps_garbled.tsv", "nz_taps_nohead.tsv", "nz_taps_short.tsv", "nz_taps_narrow.tsv",
                            "nz_taps_none.tsv"}) {
        auto a = five;
        a.push_back("--source");
        a.push_back("taps:" + work_path(bad));
        a.push_back("--require");
        a.push_back(all);
        out.clear();
        CHECK(run_main(pllmodel_main, a, out, err) == 2);
        CHECK(out.empty());
    }
}
