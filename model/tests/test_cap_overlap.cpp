// The bank's capacitance overlap: a table with a known answer, the worst pair at either end
// of the code list, a gap, and tables that must fail (missing file, garbled row, a code with
// one point, a missing code, a code short of the control range).
#include "check.hpp"
#include "measure_error.hpp"
#include "overlap.hpp"
#include "signals.hpp"

#include <sstream>

namespace {

const double kFF = 1e-15;

// Linear C-V curves, vd -0.7..0.7 in 15 rows (C falls as vd rises): code k centred at
// centre[k] with span span[k] (F). Rows at vd = +/-0.8 far off the curve test the window.
std::vector<CapPoint> linear_bank(const std::vector<double>& centre, const std::vector<double>& span) {
    std::vector<CapPoint> t;
    for (size_t k = 0; k < centre.size(); ++k) {
        const int code = static_cast<int>(k);
        for (int i = 0; i < 15; ++i) {
            const double vd = -0.7 + 0.1 * i;
            t.push_back({code, vd, centre[k] - span[k] * vd / 1.4});
        }
        t.push_back({code, -0.8, centre[k] + 2 * span[k]});
        t.push_back({code, 0.8, centre[k] - 2 * span[k]});
    }
    return t;
}

// Centres 200 fF + 20 fF a code, spans 60 fF: every pair overlaps 40/60.
std::vector<double> centres(double step_34 = 20 * kFF) {
    std::vector<double> c{200 * kFF};
    for (int k = 1; k < 8; ++k) c.push_back(c.back() + (k == 4 ? step_34 : 20 * kFF));
    return c;
}

std::string table_text(const std::vector<CapPoint>& t, bool reversed) {
    std::ostringstream s;
    s.precision(12);
    s << "code vd c_f\n";
    for (size_t i = 0; i < t.size(); ++i) {
        const auto& p = reversed ? t[t.size() - 1 - i] : t[i];
        s << p.code << " " << p.vd << " " << p.c << "\n";
    }
    return s.str();
}

}  // namespace

// Code 4 spans 40 fF and sits 30 fF above code 3 (span 60): code 3 [c3 - 30, c3 + 30],
// code 4 [c3 + 10, c3 + 50], overlap 20 fF over the smaller span 40: 50 % (33 % over the
// larger, 100 % at twice). Code 5 (span 60, 20 above code 4): overlap 30 over 40, 75 %.
// The others 40/60. Written last code first.
TEST_CASE(cap_overlap_known) {
    std::vector<double> span(8, 60 * kFF);
    span[4] = 40 * kFF;
    const auto t = linear_bank(centres(30 * kFF), span);
    const std::string path = work_path("bank_cv_known.tsv");
    write_text(path, table_text(t, true));
    std::string out, err;
    CHECK(run_pllmeasure({"cap-overlap", path}, out, err) == 0);
    CHECK_NEAR(figure(out, "band_overlap_pct"), 50, 1e-6);
    CHECK_NEAR(figure(out, "worst_pair_low"), 3, 0);
    CHECK_NEAR(figure(out, "worst_pair_high"), 4, 0);
    CHECK_NEAR(figure(out, "overlap_3_4_pct"), 50, 1e-6);
    CHECK_NEAR(figure(out, "overlap_4_5_pct"), 75, 1e-6);
    CHECK_NEAR(figure(out, "overlap_0_1_pct"), 100.0 * 40 / 60, 1e-6);
    CHECK_NEAR(figure(out, "code0_c_min_ff"), 170, 1e-6);
    CHECK_NEAR(figure(out, "code0_c_max_ff"), 230, 1e-6);
    CHECK_NEAR(figure(out, "code4_span_ff"), 40, 1e-6);
    CHECK_NEAR(figure(out, "code7_c_max_ff"), 200 + 6 * 20 + 30 + 30, 1e-6);
}

// The worst pair found at either end of the code list, and a gap reads negative.
TEST_CASE(cap_overlap_worst_either_end) {
    const std::vector<double> span(8, 60 * kFF);
    auto c = centres();
    for (int k = 1; k < 8; ++k) c[static_cast<size_t>(k)] += 15 * kFF;   // pair 0-1 steps 35 fF
    auto f = cap_overlap_figures(linear_bank(c, span), 0.7);
    CHECK_NEAR(f.band_overlap_pct, 100.0 * 25 / 60, 1e-6);
    CHECK(f.worst_low == 0 && f.worst_high == 1);

    c = centres();
    c[7] += 25 * kFF;                                                      // pair 6-7 steps 45 fF
    f = cap_overlap_figures(linear_bank(c, span), 0.7);
    CHECK_NEAR(f.band_overlap_pct, 100.0 * 15 / 60, 1e-6);
    CHECK(f.worst_low == 6 && f.worst_high == 7);

    c = centres();
    c[7] += 50 * kFF;                                                      // 70 fF: a 10 fF gap
    f = cap_overlap_figures(linear_bank(c, span), 0.7);
    CHECK_NEAR(f.band_overlap_pct, -100.0 * 10 / 60, 1e-6);
    CHECK(f.worst_low == 6 && f.worst_high == 7);
}

TEST_CASE(cap_overlap_bad_tables) {
    std::string out, err;
    CHECK(run_pllmeasure({"cap-overlap", work_path("no_such_bank_cv.tsv")}, out, err) == 2);
    CHECK(out.empty());

    const auto good = linear_bank(centres(), std::vector<double>(8, 60 * kFF));
    std::string text = table_text(good, false);
    const std::string garbled = work_path("bank_cv_garbled.tsv");
    write_text(garbled, text + "3 0.05 2.1e-13x\n");
    CHECK(run_pllmeasure({"cap-overlap", garbled}, out, err) == 2);
    write_text(garbled, text + "3 0.05\n");
    CHECK(run_pllmeasure({"cap-overlap", garbled}, out, err) == 2);

    // code 5 with one point
    std::vector<CapPoint> one;
    for (const auto& p : good)
        if (p.code != 5 || p.vd == -0.7) one.push_back(p);
    const std::string path = work_path("bank_cv_one_point.tsv");
    write_text(path, table_text(one, false));
    out.clear();
    err.clear();
    CHECK(run_pllmeasure({"cap-overlap", path}, out, err) == 2);
    CHECK(out.empty());
    CHECK(err.find("code 5") != std::string::npos);
    CHECK_THROWS(cap_overlap_figures(one, 0.7));

    // code 3 missing; code 2 short of +0.7 V; a negative capacitance
    std::vector<CapPoint> missing, shorter;
    for (const auto& p : good) {
        if (p.code != 3) missing.push_back(p);
        if (p.code != 2 || p.vd < 0.65) shorter.push_back(p);
    }
    CHECK_THROWS(cap_overlap_figures(missing, 0.7));
    CHECK_THROWS(cap_overlap_figures(shorter, 0.7));
    write_text(path, text + "0 0.9 -1e-13\n");
    CHECK(run_pllmeasure({"cap-overlap", path}, out, err) == 2);
}
