// Tuning table: a table with a known overlap, the least overlap found at either end of
// the band list, a gap, the lock point, the sign of Kcm, dead points and missing Kcm rows;
// each band's reach (its order, the secant estimates of the bands that fall short) and
// the tables it refuses.
#include "check.hpp"
#include "measure_error.hpp"
#include "signals.hpp"
#include "tuning.hpp"

#include <cmath>

namespace {

const double kMHz = 1e6;
const double kCentre0 = 8.1e9;   // band 0 at vd = 0

// Eight linear bands, vd -0.7..0.7 in seven rows at vcm 0.6; step[b] between band b and
// b + 1, kv[b] the gain of band b; band 4 at vcm 0.5 and 0.7 with the given Kcm.
std::vector<TuningPoint> linear_table(const std::vector<double>& step, const std::vector<double>& kv,
                                      double kcm) {
    std::vector<TuningPoint> t;
    double centre = kCentre0;
    for (int b = 0; b < 8; ++b) {
        for (int i = 0; i < 7; ++i) {
            const double vd = -0.7 + 1.4 * i / 6;
            t.push_back({b, vd, 0.6, centre + kv[b] * vd});
        }
        if (b == 4)
            for (double vcm : {0.5, 0.7}) t.push_back({b, 0.0, vcm, centre + kcm * (vcm - 0.6)});
        if (b < 7) centre -= step[b];
    }
    return t;
}

std::vector<double> same(double v) { return std::vector<double>(8, v); }

// Rows of one band at vcm 0.6, f = f0 + kv * vd.
void add_band(std::vector<TuningPoint>& t, int band, const std::vector<double>& vds, double f0, double kv) {
    for (double vd : vds) t.push_back({band, vd, 0.6, f0 + kv * vd});
}

// The table as tuning.sh writes it (tab-separated, with its header).
std::string tsv(const std::vector<TuningPoint>& t) {
    std::string text = "band\tvd\tvcm\tf_hz\n";
    for (const auto& p : t)
        text += std::to_string(p.band) + "\t" + std::to_string(p.vd) + "\t" + std::to_string(p.vcm) + "\t" +
                std::to_string(p.f) + "\n";
    return text;
}

}  // namespace

// The committed table: 167 MHz steps, Kv 200 MHz/V, span 280 MHz: overlap (280 - 167)/280.
TEST_CASE(tuning_known_overlap) {
    std::string out, err;
    CHECK(run_pllmeasure({"tuning", cases_dir() + "/tuning_known.tsv"}, out, err) == 0);
    CHECK_NEAR(figure(out, "band_overlap_pct"), (280.0 - 167) / 280 * 100, 1e-4);
    CHECK_NEAR(figure(out, "f_low_ghz"), 8.1 - 7 * 0.167 - 0.14, 1e-9);
    CHECK_NEAR(figure(out, "f_high_ghz"), 8.1 + 0.14, 1e-9);
    CHECK_NEAR(figure(out, "step_mhz"), 167, 1e-4);
    CHECK_NEAR(figure(out, "span_mhz"), 280, 1e-4);
    // 7.5 GHz: band 3 at vd = -0.495, band 4 at vd = +0.34: band 4 is nearer its centre
    CHECK_NEAR(figure(out, "lock_band"), 4, 0);
    CHECK_NEAR(figure(out, "lock_vd"), 0.34, 1e-6);
    CHECK_NEAR(figure(out, "kv_mhz_per_v"), 200, 0.01);    // vd rows rounded to 1 uV
    CHECK_NEAR(figure(out, "kv0_mhz_per_v"), 200, 0.01);
    CHECK_NEAR(figure(out, "kcm_band"), 4, 0);
    CHECK_NEAR(figure(out, "kcm_mhz_per_v"), -12, 1e-4);
    CHECK_NEAR(figure(out, "kcm_over_kv"), -0.06, 1e-7);
    CHECK(std::isnan(figure(out, "dead_points")));
}

// The least overlap at the first pair, then at the last pair, then a gap.
TEST_CASE(tuning_overlap_worst_either_end) {
    auto first = same(167 * kMHz);
    first[0] = 200 * kMHz;
    auto f = tuning_figures(linear_table(first, same(200 * kMHz), 5 * kMHz), 0.7, 7.5e9, false);
    CHECK_NEAR(f.band_overlap_pct, 80.0 / 280 * 100, 1e-6);
    auto last = same(167 * kMHz);
    last[6] = 200 * kMHz;
    f = tuning_figures(linear_table(last, same(200 * kMHz), 5 * kMHz), 0.7, 7.5e9, false);
    CHECK_NEAR(f.band_overlap_pct, 80.0 / 280 * 100, 1e-6);
    auto gap = same(167 * kMHz);
    gap[3] = 300 * kMHz;
    f = tuning_figures(linear_table(gap, same(200 * kMHz), 5 * kMHz), 0.7, 7.5e9, false);
    CHECK_NEAR(f.band_overlap_pct, -20.0 / 280 * 100, 1e-6);
}

// Overlap over the larger span: band 7 spans 350 MHz against band 6's 280 MHz, 167 MHz
// apart: 148 MHz of overlap, 42.3 % of the larger (52.9 % of the smaller); other steps 100 MHz.
TEST_CASE(tuning_overlap_larger_span) {
    auto kv = same(200 * kMHz);
    kv[7] = 250 * kMHz;
    auto step = same(100 * kMHz);
    step[6] = 167 * kMHz;
    const auto f = tuning_figures(linear_table(step, kv, 5 * kMHz), 0.7, 7.5e9, false);
    CHECK_NEAR(f.band_overlap_pct, 148.0 / 350 * 100, 1e-6);
    CHECK_NEAR(f.span, 280 * kMHz, 1);
    CHECK_NEAR(f.kv0, (7 * 200 + 250) / 8.0 * kMHz, 1);
}

// vdmax narrower than the table: ranges end at +/- vdmax by interpolation.
TEST_CASE(tuning_vdmax_window) {
    const auto f = tuning_figures(linear_table(same(167 * kMHz), same(200 * kMHz), 5 * kMHz), 0.5, 7.5e9, false);
    CHECK_NEAR(f.span, 200 * kMHz, 1);
    CHECK_NEAR(f.f_high, kCentre0 + 100 * kMHz, 1);
    CHECK_NEAR(f.band_overlap_pct, (200.0 - 167) / 200 * 100, 1e-6);
}

// The sign of Kcm is kept, either way.
TEST_CASE(tuning_kcm_sign) {
    for (double kcm : {15 * kMHz, -15 * kMHz}) {
        const auto f = tuning_figures(linear_table(same(167 * kMHz), same(200 * kMHz), kcm), 0.7, 7.5e9, false);
        CHECK_NEAR(f.lock.kcm, kcm, 1);
        CHECK_NEAR(f.lock.kcm_over_kv, kcm / (200 * kMHz), 1e-9);
    }
}

// A curved band (f = f0 + 250 MHz/V vd - 100 MHz/V^2 vd^2, rows 0.35 V apart): the lock vd and
// Kv are the curve's own, read on the monotone cubic through the rows, not the chord's
// (-0.1754 V and 285 MHz/V between the rows at -0.35 V and 0).
TEST_CASE(tuning_lock_on_curved_band) {
    std::vector<TuningPoint> t;
    const double vds[] = {-0.7, -0.35, 0, 0.35, 0.7};
    for (int b = 0; b < 2; ++b)
        for (double vd : vds) {
            const double f = 7.55e9 - 200e6 * b + 250e6 * vd - 100e6 * vd * vd;
            t.push_back({b, vd, 0.6, f});
        }
    t.push_back({0, 0.0, 0.5, 7.55e9 + 1e6});
    // band 0 reaches 7.5 GHz where 100 vd^2 - 250 vd - 50 = 0 (MHz), at -0.18614 V
    const double vd_band0 = (250 - std::sqrt(250.0 * 250 + 4 * 100 * 50)) / 200;
    const double kv_band0 = 250e6 - 200e6 * vd_band0;   // 287.2 MHz/V
    const auto f = tuning_figures(t, 0.7, 7.5e9, false);
    CHECK(f.lock.lock_band == 0);   // band 1 would need +1.0 V
    CHECK_NEAR(f.lock.lock_vd, vd_band0, 0.5e-3);
    CHECK_NEAR(f.lock.kv, kv_band0, 0.02 * kv_band0);
    CHECK_NEAR(f.lock.kcm, -10e6, 1);   // 1 MHz higher at 0.1 V lower vcm
}

// A point that doesn't oscillate is an error unless allowed; allowed, it is counted.
TEST_CASE(tuning_dead_point) {
    auto t = linear_table(same(167 * kMHz), same(200 * kMHz), 5 * kMHz);
    t[57].f = 0;   // band 7, vd = +0.7 (bands 0-3: rows 0-27; band 4: 28-36)
    CHECK_THROWS(tuning_figures(t, 0.7, 7.5e9, false));
    const auto f = tuning_figures(t, 0.7, 7.5e9, true);
    CHECK(f.dead_points == 1);
    CHECK_NEAR(f.span, 280 * kMHz * 5 / 6, 1);   // band 7 reaches only +0.4667 V
    const std::string path = work_path("tuning_dead.tsv");
    std::string text = "band\tvd\tvcm\tf_hz\n";
    for (const auto& p : t)
        text += std::to_string(p.band) + "\t" + std::to_string(p.vd) + "\t" + std::to_string(p.vcm) + "\t" +
                std::to_string(p.f) + "\n";
    write_text(path, text);
    std::string out, err;
    CHECK(run_pllmeasure({"tuning", path}, out, err) == 2);
    CHECK(out.empty());
    CHECK(run_pllmeasure({"tuning", path, "--allow-dead"}, out, err) == 0);
    CHECK_NEAR(figure(out, "dead_points"), 1, 0);
}

TEST_CASE(tuning_no_kcm_rows) {
    auto t = linear_table(same(167 * kMHz), same(200 * kMHz), 5 * kMHz);
    t.erase(t.begin() + 35, t.begin() + 37);   // band 4's two vcm rows
    CHECK_THROWS(tuning_figures(t, 0.7, 7.5e9, false));
}

TEST_CASE(tuning_target_out_of_reach) {
    const auto t = linear_table(same(167 * kMHz), same(200 * kMHz), 5 * kMHz);
    CHECK_THROWS(tuning_figures(t, 0.7, 9e9, false));
    CHECK_THROWS(tuning_figures(t, 0.7, 6e9, false));
}

// lock: the same lock point, Kv and Kcm from band 4's rows alone as from the whole table;
// band 3 alone reaches 7.5 GHz at vd = -0.495 V; a band that can't reach the target fails.
TEST_CASE(lock_from_one_band) {
    std::string band4 = "band\tvd\tvcm\tf_hz\n", band3 = band4, band0 = band4;
    for (double vd : {-0.7, -0.35, 0.0, 0.35, 0.7}) {
        band4 += "4\t" + std::to_string(vd) + "\t0.6\t" + std::to_string(7.433e9 + 200e6 * vd) + "\n";
        band3 += "3\t" + std::to_string(vd) + "\t0.6\t" + std::to_string(7.599e9 + 200e6 * vd) + "\n";
        band0 += "0\t" + std::to_string(vd) + "\t0.6\t" + std::to_string(8.1e9 + 200e6 * vd) + "\n";
    }
    const std::string cm4 = "4\t0\t0.5\t7434200000\n4\t0\t0.7\t7431800000\n";
    const std::string cm3 = "3\t0\t0.5\t7599000000\n3\t0\t0.7\t7599000000.5\n";
    write_text(work_path("lock4.tsv"), band4 + cm4);
    write_text(work_path("lock3.tsv"), band3 + cm3);
    write_text(work_path("lock0.tsv"), band0 + "0\t0\t0.5\t8.1e9\n0\t0\t0.7\t8.1e9\n");
    std::string out, err;
    CHECK(run_pllmeasure({"lock", work_path("lock4.tsv")}, out, err) == 0);
    CHECK_NEAR(figure(out, "lock_band"), 4, 0);
    CHECK_NEAR(figure(out, "lock_vd"), 0.335, 1e-6);
    CHECK_NEAR(figure(out, "kv_mhz_per_v"), 200, 0.01);
    CHECK_NEAR(figure(out, "kcm_mhz_per_v"), -12, 1e-4);
    CHECK(std::isnan(figure(out, "f_low_ghz")));   // no range figures from one band
    CHECK(run_pllmeasure({"lock", work_path("lock3.tsv")}, out, err) == 0);
    CHECK_NEAR(figure(out, "lock_vd"), -0.495, 1e-6);
    CHECK(run_pllmeasure({"lock", work_path("lock0.tsv")}, out, err) == 2);
    CHECK(out.empty());
}

// reach: the bands that reach 7.5 GHz nearest first whatever their codes, the same first
// band and vd as lock; the bands that fall short with the secant of their two outermost
// rows on the short side (either side, either sign, clipped to vdmax); rows off the
// common vcm left out.
TEST_CASE(reach_order_and_estimates) {
    const std::vector<double> five = {-0.7, -0.35, 0, 0.35, 0.7};
    std::vector<TuningPoint> t;
    add_band(t, 0, {-0.7, 0, 0.7}, 8.1e9, 200 * kMHz);              // short below: -3.0 V, clipped
    add_band(t, 2, {-0.28, -0.14, 0, 0.14, 0.28}, 7.45e9, 250 * kMHz);   // reaches at +0.2 V
    // short above, curved: the secant of +0.14 V and 0 (10 MHz in 0.14 V): 0.14 + 0.42 V
    for (auto [vd, f] : {std::pair{-0.28, 7.40e9}, {-0.14, 7.44e9}, {0.0, 7.46e9}, {0.14, 7.47e9}})
        t.push_back({3, vd, 0.6, f});
    add_band(t, 5, five, 7.575e9, 250 * kMHz);                       // reaches at -0.3 V
    add_band(t, 6, {0, 0.14, 0.28}, 7.55e9, 250 * kMHz);             // short below: -0.2 V
    t.push_back({2, 0, 0.55, 7.40e9});   // common-mode rows, one of them at 7.5 GHz
    t.push_back({2, 0, 0.65, 7.50e9});
    write_text(work_path("reach1.tsv"), tsv(t));
    std::string out, err;
    CHECK(run_pllmeasure({"reach", work_path("reach1.tsv")}, out, err) == 0);
    const auto band = figures(out, "reach_band"), vd = figures(out, "reach_vd");
    CHECK(band == (std::vector<double>{2, 5}));
    CHECK(vd.size() == 2);
    if (vd.size() == 2) {
        CHECK_NEAR(vd[0], 0.2, 1e-9);
        CHECK_NEAR(vd[1], -0.3, 1e-9);
    }
    const auto sb = figures(out, "short_band"), est = figures(out, "estimate_vd");
    CHECK(sb == (std::vector<double>{0, 3, 6}));
    CHECK(est.size() == 3);
    if (est.size() == 3) {
        CHECK_NEAR(est[0], -0.7, 1e-12);
        CHECK_NEAR(est[1], 0.56, 1e-9);
        CHECK_NEAR(est[2], -0.2, 1e-9);
    }
    CHECK(run_pllmeasure({"lock", work_path("reach1.tsv")}, out, err) == 0);
    CHECK_NEAR(figure(out, "lock_band"), 2, 0);
    CHECK_NEAR(figure(out, "lock_vd"), 0.2, 1e-9);
    // a narrower vdmax clips the estimate there
    const auto r = band_reach(t, 0.5, 7.5e9);
    CHECK(r.estimate.size() == 3 && r.estimate[1].band == 3);
    if (r.estimate.size() == 3) CHECK_NEAR(r.estimate[1].vd, 0.5, 1e-12);

    // the other order: the higher band nearer vd = 0 comes first; none falls short
    std::vector<TuningPoint> u;
    add_band(u, 2, five, 7.40e9, 250 * kMHz);    // +0.4 V
    add_band(u, 5, five, 7.525e9, 250 * kMHz);   // -0.1 V
    write_text(work_path("reach2.tsv"), tsv(u));
    CHECK(run_pllmeasure({"reach", work_path("reach2.tsv")}, out, err) == 0);
    CHECK(figures(out, "reach_band") == (std::vector<double>{5, 2}));
    const auto uvd = figures(out, "reach_vd");
    CHECK(uvd.size() == 2);
    if (uvd.size() == 2) {
        CHECK_NEAR(uvd[0], -0.1, 1e-9);
        CHECK_NEAR(uvd[1], 0.4, 1e-9);
    }
    CHECK(figures(out, "short_band").empty());

    // a tie at |vd| = 0.5 V (a row at 7.5 GHz exactly, either sign): by band
    std::vector<TuningPoint> w;
    const std::vector<double> quarters = {-0.5, -0.25, 0, 0.25, 0.5};
    add_band(w, 4, quarters, 7.375e9, 250 * kMHz);   // +0.5 V
    add_band(w, 1, quarters, 7.625e9, 250 * kMHz);   // -0.5 V
    const auto tie = band_reach(w, 0.7, 7.5e9);
    CHECK(tie.reach.size() == 2);
    if (tie.reach.size() == 2) {
        CHECK(tie.reach[0].band == 1 && tie.reach[0].vd == -0.5);
        CHECK(tie.reach[1].band == 4 && tie.reach[1].vd == 0.5);
    }
}

// reach fails, printing nothing, on a missing file, a garbled row, a row short of a
// field, and a band with one row.
TEST_CASE(reach_bad_tables) {
    std::string out, err;
    CHECK(run_pllmeasure({"reach", work_path("reach_none.tsv")}, out, err) == 2);
    CHECK(out.empty());
    const std::string head = "band\tvd\tvcm\tf_hz\n3\t-0.14\t0.6\t7.48e9\n3\t0\t0.6\t7.51e9\n";
    write_text(work_path("reach_garbled.tsv"), head + "3\t0.14\t0.6\t7.54e9x\n");
    CHECK(run_pllmeasure({"reach", work_path("reach_garbled.tsv")}, out, err) == 2);
    CHECK(out.empty());
    CHECK(err.find("not a number") != std::string::npos);
    write_text(work_path("reach_short_row.tsv"), head + "3\t0.14\t7.54e9\n");
    CHECK(run_pllmeasure({"reach", work_path("reach_short_row.tsv")}, out, err) == 2);
    CHECK(out.empty());
    write_text(work_path("reach_one_row.tsv"), head + "4\t0\t0.6\t7.34e9\n");
    CHECK(run_pllmeasure({"reach", work_path("reach_one_row.tsv")}, out, err) == 2);
    CHECK(out.empty());
}

// Kcm on the lines' measured vd: the common-mode rows lie at vd = +0.025 V (the tank's
// charge on the lines), not at 0; each is taken against its band's curve at that vd. Band 4
// at 200 MHz/V and Kcm -12 MHz/V: the rows alone at f(0) would read Kcm 5 MHz/V / 0.1 V off
// the true value, and a row beyond 0.1 V of vd = 0 is refused.
TEST_CASE(kcm_on_measured_vd) {
    auto t = linear_table(same(167 * kMHz), same(200 * kMHz), -12 * kMHz);
    for (auto& p : t)
        if (p.band == 4 && p.vcm != 0.6) {
            p.vd = 0.025;
            p.f += 200 * kMHz * 0.025;
        }
    auto f = tuning_figures(t, 0.7, 7.5e9, false);
    CHECK(f.lock.kcm_band == 4);
    CHECK_NEAR(f.lock.kcm, -12 * kMHz, 1);
    CHECK_NEAR(f.lock.kcm_over_kv, -12.0 / 200, 1e-9);
    for (auto& p : t)
        if (p.band == 4 && p.vcm > 0.65) p.vd = 0.15;
    CHECK_THROWS(tuning_figures(t, 0.7, 7.5e9, false));
}

// settled: a point's frequency less the table's at the lines' measured vd, on a curved
// band (the table's monotone cubic through the rows, not the chord); the sign kept; the
// extra columns the bench writes (vd_set, vcm_meas, vbp, vbn) are read past by name;
// missing or garbled input fails.
TEST_CASE(settled_known_answer) {
    std::string text = "band\tvd\tvcm\tf_hz\tvd_set\tvcm_meas\tvbp\tvbn\n";
    // band 3 at -0.115, +0.025, +0.165 V (presets -0.14, 0, 0.14): 7.47, 7.51, 7.54 GHz
    text += "3\t-0.115\t0.6\t7.47e9\t-0.14\t0.599\t0.98\t0.22\n";
    text += "3\t0.025\t0.6\t7.51e9\t0\t0.599\t0.98\t0.22\n";
    text += "3\t0.165\t0.6\t7.54e9\t0.14\t0.599\t0.98\t0.22\n";
    text += "2\t-0.115\t0.6\t7.6e9\t-0.14\t0.599\t0.98\t0.22\n";
    text += "2\t0.165\t0.6\t7.7e9\t0.14\t0.599\t0.98\t0.22\n";
    text += "3\t0.02\t0.55\t7.5e9\t0\t0.549\t0.98\t0.22\n";
    const std::string path = work_path("settled.tsv");
    write_text(path, text);
    std::string out, err;
    // By hand: chords 285.714 and 214.286 MHz/V (rows 0.14 V apart); slopes at the rows
    // 321.429 (end: (3 x 285.714 - 214.286) / 2), 244.898 (their harmonic mean) and
    // 178.571 MHz/V. At vd = -0.045 V, halfway along the first segment, the Hermite cubic
    // gives (7.47 + 7.51) / 2 GHz + 0.14 V x (321.429 - 244.898) MHz/V / 8 = 7.4913393 GHz
    // (the chord would give 7.49); a point at 7.4894 GHz is 1.939 MHz slow.
    CHECK(run_pllmeasure({"settled", path, "--band", "3", "--vd", "-0.045", "--f", "7.4894e9"}, out, err) == 0);
    CHECK_NEAR(figure(out, "table_f_ghz"), 7.4913393, 1e-6);
    CHECK_NEAR(figure(out, "settled_error_mhz"), -1.9393, 1e-3);
    CHECK_NEAR(figure(out, "settled_vd"), -0.045, 1e-12);
    CHECK_NEAR(figure(out, "settled_f_ghz"), 7.4894, 1e-9);
    // at vd = +0.125 V, 5/7 along the second segment: 7.5324073 GHz by the same cubic; a
    // point 0.8 MHz above it reads +0.8
    const double ft = 7.5324073e9;
    CHECK(run_pllmeasure({"settled", path, "--band", "3", "--vd", "0.125", "--f", std::to_string(ft + 0.8e6)},
                         out, err) == 0);
    CHECK_NEAR(figure(out, "settled_error_mhz"), 0.8, 1e-3);
    // band 2 at its own rows
    CHECK(run_pllmeasure({"settled", path, "--band", "2", "--vd", "0.025", "--f", "7.65e9"}, out, err) == 0);
    CHECK_NEAR(figure(out, "settled_error_mhz"), 0, 1e-3);
    // refused: vd outside the band's rows, a band the table lacks, a band no code, no
    // oscillation, a missing option, a garbled number, a missing or garbled table
    const std::vector<std::vector<std::string>> bad = {
        {"settled", path, "--band", "3", "--vd", "0.2", "--f", "7.5e9"},
        {"settled", path, "--band", "5", "--vd", "0", "--f", "7.5e9"},
        {"settled", path, "--band", "3.5", "--vd", "0", "--f", "7.5e9"},
        {"settled", path, "--band", "3", "--vd", "0", "--f", "0"},
        {"settled", path, "--band", "3", "--f", "7.5e9"},
        {"settled", path, "--band", "3", "--vd", "0", "--f", "7.5GHz"},
        {"settled", path, "--band", "3", "--vd", "0"},
        {"settled", work_path("settled_none.tsv"), "--band", "3", "--vd", "0", "--f", "7.5e9"},
        {"settled", "--band", "3", "--vd", "0", "--f", "7.5e9"}};
    for (const auto& args : bad) {
        CHECK(run_pllmeasure(args, out, err) == 2);
        CHECK(out.empty());
    }
    write_text(work_path("settled_garbled.tsv"), "band\tvd\tvcm\tf_hz\n3\t0\t0.6\tx\n3\t0.1\t0.6\t7.5e9\n");
    CHECK(run_pllmeasure({"settled", work_path("settled_garbled.tsv"), "--band", "3", "--vd", "0.05", "--f", "7.5e9"},
                         out, err) == 2);
    write_text(work_path("settled_nof.tsv"), "band\tvd\tvcm\n3\t0\t0.6\n3\t0.1\t0.6\n");
    CHECK(run_pllmeasure({"settled", work_path("settled_nof.tsv"), "--band", "3", "--vd", "0.05", "--f", "7.5e9"},
                         out, err) == 2);
}

namespace {

// A band shaped as the oscillator's (Kv peaked at vd = -0.2 V, 258 MHz/V, falling either side):
// f = f0 + K0 w atan((vd + 0.2) / w), df/dvd = K0 / (1 + ((vd + 0.2) / w)^2), on the nine
// rows of the tuning bench (-0.7 -0.49 -0.28 -0.14 0 0.14 0.28 0.49 0.7 V).
const double kPeakKv = 258e6, kWidth = 0.6, kPeakVd = -0.2;
double atan_f(double f0, double vd) { return f0 + kPeakKv * kWidth * std::atan((vd - kPeakVd) / kWidth); }
double atan_kv(double vd) { const double x = (vd - kPeakVd) / kWidth; return kPeakKv / (1 + x * x); }
const std::vector<double> kNineRows = {-0.7, -0.49, -0.28, -0.14, 0, 0.14, 0.28, 0.49, 0.7};

}  // namespace

// Kv on the falling slope: at vd = +0.471 V the chord of the rows at 0.28 and 0.49 V reads
// 132.9 MHz/V, 16 % above the curve's 114.6; the cubic through the rows reads it within 2 %,
// and its value within 0.25 MHz of the curve's. A factor of 2 or a sign is far outside.
TEST_CASE(tuning_smooth_kv_known_shape) {
    TuningCurve c;
    for (double vd : kNineRows) {
        c.vd.push_back(vd);
        c.f.push_back(atan_f(7.5e9, vd));
    }
    const double chord = (c.f[7] - c.f[6]) / (c.vd[7] - c.vd[6]);
    CHECK(std::fabs(chord / atan_kv(0.471) - 1) > 0.10);   // the chord misses it
    for (double vd : {0.471, 0.35, 0.2, 0.0, -0.2, -0.3, 0.6}) {
        CHECK_NEAR(c.slope(vd), atan_kv(vd), 0.02 * atan_kv(vd));
        CHECK_NEAR(c.at(vd), atan_f(7.5e9, vd), 0.25e6);
    }
    // rows are met exactly, and the slope is the derivative of the value
    for (size_t i = 0; i < c.vd.size(); ++i) CHECK_NEAR(c.at(c.vd[i]), c.f[i], 1e-3);
    for (double vd : {-0.6, -0.1, 0.14, 0.471}) {
        const double e = 1e-5;
        CHECK_NEAR((c.at(vd + e) - c.at(vd - e)) / (2 * e), c.slope(vd), 1e-4 * c.slope(vd));
    }
    // the same through the table: a band locking at +0.471 V, Kv there
    std::vector<TuningPoint> t;
    const double f0 = 7.5e9 - (atan_f(0, 0.471));
    for (int b = 0; b < 2; ++b)
        for (double vd : kNineRows) t.push_back({b, vd, 0.6, atan_f(f0 - 180e6 * b, vd)});
    t.push_back({0, 0.0, 0.65, atan_f(f0, 0) - 1e6});
    const auto fig = tuning_figures(t, 0.7, 7.5e9, false);
    CHECK(fig.lock.lock_band == 0);
    CHECK_NEAR(fig.lock.lock_vd, 0.471, 1e-3);
    CHECK_NEAR(fig.lock.kv, atan_kv(0.471), 0.02 * atan_kv(0.471));
    // a falling curve: the slope is negative, not its magnitude
    TuningCurve down;
    for (size_t i = 0; i < c.vd.size(); ++i) {
        down.vd.push_back(c.vd[i]);
        down.f.push_back(2 * 7.5e9 - c.f[i]);
    }
    CHECK_NEAR(down.slope(0.471), -atan_kv(0.471), 0.02 * atan_kv(0.471));
}

// Too few rows: a curve of one row or none has no value or slope; rows out of order or at
// one voltage are refused; a point outside the rows is refused; two rows give the chord.
TEST_CASE(tuning_smooth_kv_too_few_rows) {
    TuningCurve none;
    CHECK_THROWS(none.slope(0));
    CHECK_THROWS(none.at(0));
    TuningCurve one;
    one.vd = {0.0};
    one.f = {7.5e9};
    CHECK_THROWS(one.slope(0));
    CHECK_THROWS(one.at(0));
    CHECK_THROWS(one.row_slopes());
    TuningCurve garbled;
    garbled.vd = {0.0, 0.3, 0.2};
    garbled.f = {7.5e9, 7.56e9, 7.54e9};
    CHECK_THROWS(garbled.slope(0.1));
    TuningCurve two;
    two.vd = {-0.7, 0.7};
    two.f = {7.3e9, 7.58e9};
    CHECK_NEAR(two.slope(0.3), 200e6, 1e-3);
    CHECK_NEAR(two.at(0.35), 7.3e9 + 200e6 * 1.05, 1e-3);
    CHECK_THROWS(two.slope(0.8));
    // a table whose band has one row at the common vcm: no curve, no lock point
    std::vector<TuningPoint> t;
    for (double vd : kNineRows) t.push_back({0, vd, 0.6, atan_f(7.5e9, vd)});
    t.push_back({1, 0.0, 0.6, 7.32e9});
    t.push_back({0, 0.0, 0.65, 7.5e9});
    CHECK_THROWS(tuning_figures(t, 0.7, 7.5e9, false));
    CHECK_THROWS(lock_point(t, 0.7, 7.5e9));
}

// A kept table (benches/osc/CORNER.tsv) opens with comment lines that name its generator:
// they and blank lines are skipped, so it reads as the table itself; a comment after the
// header does not hide a garbled row.
TEST_CASE(tuning_table_with_comment_lines) {
    const std::string plain = work_path("plain.tsv"), noted = work_path("noted.tsv");
    const std::string rows =
        "band vd vcm f_hz\n3 -0.1 0.6 7.48e9\n3 0.1 0.6 7.52e9\n3 0 0.55 7.4995e9\n3 0 0.65 7.5005e9\n";
    write_text(plain, rows);
    write_text(noted, "# GENERATED: a note\n#of two lines\n\n" + rows);
    std::string a, b, err;
    CHECK(run_pllmeasure({"lock", plain}, a, err) == 0);
    CHECK(run_pllmeasure({"lock", noted}, b, err) == 0);
    CHECK(a == b);
    CHECK_NEAR(figure(b, "lock_vd"), 0, 1e-9);
    CHECK_NEAR(figure(b, "kv_mhz_per_v"), 200, 1e-6);
    CHECK_NEAR(figure(b, "kcm_mhz_per_v"), 10, 1e-6);
    write_text(noted, "# a note\n" + rows + "# late note\n3 0.2 x 7.6e9\n");
    b.clear();
    CHECK(run_pllmeasure({"lock", noted}, b, err) == 2);
    CHECK(b.empty());
}

namespace {

// A table as tuning.sh writes it, with its preset column: band vd vcm f_hz vd_set.
std::string table_text(const std::vector<std::vector<double>>& rows, const std::string& note = "") {
    std::string text = note + "band vd vcm f_hz vd_set\n";
    for (const auto& r : rows) {
        for (size_t c = 0; c < r.size(); ++c) text += (c ? " " : "") + std::to_string(r[c]);
        text += "\n";
    }
    return text;
}

const std::vector<std::vector<double>> kRows = {
    {3, -0.045, 0.6, 7.49e9, -0.07}, {3, 0.025, 0.6, 7.51e9, 0.0}, {3, 0.025, 0.55, 7.512e9, 0.0},
    {4, 0.026, 0.6, 7.36e9, 0.0}};

}  // namespace

// A kept table with a comment header reads as the same table; a row 0.2 MHz off and 0.3 mV
// off is found in either order, with its size; a row missing from either side is counted;
// a table without vd_set, or no table, fails.
TEST_CASE(same_table_rows_and_differences) {
    const std::string fresh = work_path("same_fresh.tsv"), kept = work_path("same_kept.tsv");
    write_text(fresh, table_text(kRows));
    write_text(kept, table_text(kRows, "# GENERATED: a note\n# of two lines\n"));
    std::string out, err;
    CHECK(run_pllmeasure({"same-table", fresh, "--kept", kept}, out, err) == 0);
    CHECK_NEAR(figure(out, "same_table_rows"), 4, 0);
    CHECK_NEAR(figure(out, "same_table_rows_missing"), 0, 0);
    CHECK_NEAR(figure(out, "same_table_df_mhz"), 0, 0);
    CHECK_NEAR(figure(out, "same_table_dvd_mv"), 0, 0);

    auto moved = kRows;
    moved[2][3] += 0.2e6;    // the common-mode row: matched by its vcm, not by band and vd_set alone
    moved[1][1] -= 0.3e-3;
    write_text(kept, table_text(moved));
    for (int order = 0; order < 2; ++order) {
        const std::string& x = order ? kept : fresh;
        const std::string& y = order ? fresh : kept;
        CHECK(run_pllmeasure({"same-table", x, "--kept", y}, out, err) == 0);
        CHECK_NEAR(figure(out, "same_table_df_mhz"), 0.2, 1e-6);
        CHECK_NEAR(figure(out, "same_table_dvd_mv"), 0.3, 1e-6);
        CHECK_NEAR(figure(out, "same_table_rows_missing"), 0, 0);
    }

    auto fewer = kRows;
    fewer.pop_back();
    write_text(kept, table_text(fewer));
    CHECK(run_pllmeasure({"same-table", fresh, "--kept", kept}, out, err) == 0);
    CHECK_NEAR(figure(out, "same_table_rows_missing"), 1, 0);
    CHECK(run_pllmeasure({"same-table", kept, "--kept", fresh}, out, err) == 0);
    CHECK_NEAR(figure(out, "same_table_rows_missing"), 1, 0);
    CHECK_NEAR(figure(out, "same_table_rows"), 3, 0);
    auto shifted = kRows;
    shifted[0][4] = -0.08;   // another preset: no partner either way
    write_text(kept, table_text(shifted));
    CHECK(run_pllmeasure({"same-table", fresh, "--kept", kept}, out, err) == 0);
    CHECK_NEAR(figure(out, "same_table_rows_missing"), 2, 0);

    write_text(kept, "band vd vcm f_hz\n3 0 0.6 7.5e9\n");
    out.clear();
    CHECK(run_pllmeasure({"same-table", fresh, "--kept", kept}, out, err) == 2);
    CHECK(out.empty());
    CHECK(run_pllmeasure({"same-table", fresh, "--kept", work_path("no_such.tsv")}, out, err) == 2);
    CHECK(run_pllmeasure({"same-table", fresh}, out, err) == 2);
}
