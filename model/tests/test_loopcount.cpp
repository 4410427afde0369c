// The co-simulated loop's counts: the logic's SHORT count from a VCD (read before each
// rising clock edge, most significant bit first, the worst of unequal counts in both
// orders), and the first ten reference cycles (oscillator cycles per feedback cycle, the
// sign of each correction against the phase error and Kv); missing and garbled inputs.
#include "check.hpp"
#include "loopcount.hpp"
#include "measure_error.hpp"
#include "signals.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace {

// A VCD as ngspice's eprvcd writes it (1 fs ticks, one scalar wire a node): a clock of
// period 8 ns rising at 2 ns + 8k, and a 5-bit count with its valid bit that changes
// 0.3 ns after chosen rising edges (the logic's clock to output).
struct Reading {
    int edge;    // the count is set after this rising edge
    int count;   // -1: the valid bit falls instead
};

std::string short_vcd(const std::vector<Reading>& readings, int edges = 12) {
    std::ostringstream v;
    v << "$date December 22, 2026 $end\n$version ngspice 45 $end\n$timescale 1 fs $end\n";
    const char* ids[] = {"!", "\"", "#", "$", "%", "&", "'"};
    const char* names[] = {"d_clk", "d_r15", "d_r4", "d_r3", "d_r2", "d_r1", "d_r0"};
    for (int i = 0; i < 7; ++i) v << "$var wire 1 " << ids[i] << " " << names[i] << " $end\n";
    v << "$enddefinitions $end\n$dumpvars\n";
    for (int i = 0; i < 7; ++i) v << "0" << ids[i] << "\n";
    v << "$end\n";
    const long long ns = 1000000;
    for (int k = 0; k < edges; ++k) {
        const long long rise = (2 + 8LL * k) * ns;
        v << "#" << rise << "\n1!\n";
        for (const auto& r : readings)
            if (r.edge == k) {
                v << "#" << rise + 300000 << "\n";
                if (r.count < 0) {
                    v << "0\"\n";
                } else {
                    v << "1\"\n";
                    for (int b = 0; b < 5; ++b) v << ((r.count >> (4 - b)) & 1) << ids[2 + b] << "\n";
                }
            }
        v << "#" << rise + 4 * ns << "\n0!\n";
    }
    return v.str();
}

const std::string kBits = "d_r4,d_r3,d_r2,d_r1,d_r0";

std::string run_short(const std::string& name, const std::string& text, std::string& out,
                      const std::string& from = "0", int* status = nullptr) {
    const std::string path = work_path(name);
    write_text(path, text);
    std::string err;
    const int s = run_pllmeasure({"short", path, "--clk", "d_clk", "--valid", "d_r15", "--bits", kBits,
                                  "--from", from}, out, err);
    if (status) *status = s;
    return err;
}

}  // namespace

// 8 at every read: no error. The count set after edge k is read at edge k+1, not at k.
TEST_CASE(short_count_of_eight) {
    std::string out;
    int status = -1;
    run_short("short8.vcd", short_vcd({{1, 8}}), out, "0", &status);
    CHECK(status == 0);
    CHECK_NEAR(figure(out, "divider_count_error"), 0, 0);
    CHECK_NEAR(figure(out, "short_count_last"), 8, 0);
    CHECK_NEAR(figure(out, "short_reads"), 10, 0);   // edges 2..11
    CHECK_NEAR(figure(out, "short_changes"), 0, 0);
}

// Bit order: 8 is 01000; read least significant bit first it would be 2.
// 9 and 6 (errors +1 and -2) in both orders: the worst is -2; 10 then 7: +2 first.
TEST_CASE(short_count_worst_both_orders) {
    std::string out;
    run_short("short_96.vcd", short_vcd({{1, 8}, {3, 9}, {6, 6}, {8, 8}}), out);
    CHECK_NEAR(figure(out, "divider_count_error"), -2, 0);
    CHECK_NEAR(figure(out, "short_changes"), 3, 0);
    run_short("short_69.vcd", short_vcd({{1, 8}, {3, 6}, {6, 9}, {8, 8}}), out);
    CHECK_NEAR(figure(out, "divider_count_error"), -2, 0);
    run_short("short_10_6.vcd", short_vcd({{1, 10}, {3, 6}, {8, 8}}), out);
    CHECK_NEAR(figure(out, "divider_count_error"), 2, 0);   // equal magnitudes: the first
    run_short("short_16.vcd", short_vcd({{1, 16}, {5, 8}}), out);
    CHECK_NEAR(figure(out, "divider_count_error"), 8, 0);   // twice the count
    run_short("short_4.vcd", short_vcd({{1, 4}, {5, 8}}), out);
    CHECK_NEAR(figure(out, "divider_count_error"), -4, 0);  // half the count
}

// A wrong count seen only at falling edges (set 0.3 ns after a rise, cleared 0.3 ns after
// the next fall) is never read; a wrong count before `from` is not read either.
TEST_CASE(short_count_rising_edges_and_from) {
    std::string text = short_vcd({{1, 8}});
    // count 12 (d_r2 high) from 13 ns to 15 ns: across the fall at 14 ns, between the
    // rises at 10 and 18 ns
    text.insert(text.find("#14000000\n"), "#13000000\n1%\n");
    text.insert(text.find("#18000000\n"), "#15000000\n0%\n");
    std::string out;
    int status = -1;
    run_short("short_fall.vcd", text, out, "0", &status);
    CHECK(status == 0);
    CHECK_NEAR(figure(out, "divider_count_error"), 0, 0);
    // count 12 set at the very time of the rise at 26 ns, cleared at 27 ns: the read at
    // 26 ns takes the value before the edge
    text = short_vcd({{1, 8}});
    text.insert(text.find("#26000000\n") + 10, "1%\n");
    text.insert(text.find("#30000000\n"), "#27000000\n0%\n");
    run_short("short_at_edge.vcd", text, out, "0", &status);
    CHECK(status == 0);
    CHECK_NEAR(figure(out, "divider_count_error"), 0, 0);
    run_short("short_from.vcd", short_vcd({{1, 9}, {4, 8}}), out, "40e-9");
    CHECK_NEAR(figure(out, "divider_count_error"), 0, 0);     // the 9 was read at 18, 26, 34 ns
    run_short("short_from2.vcd", short_vcd({{1, 9}, {4, 8}}), out, "30e-9");
    CHECK_NEAR(figure(out, "divider_count_error"), 1, 0);     // read at 34 ns
}

// Reads with the valid bit low are skipped; none valid fails.
TEST_CASE(short_count_valid_bit) {
    std::string out;
    run_short("short_invalid.vcd", short_vcd({{1, 8}, {4, 3}, {4, -1}, {7, 8}}), out);
    // the 3 comes with valid low at the same time: never read as valid
    CHECK_NEAR(figure(out, "divider_count_error"), 0, 0);
    int status = -1;
    const std::string err = run_short("short_none.vcd", short_vcd({}), out, "0", &status);
    CHECK(status == 2);
    CHECK(out.empty());
    CHECK(!err.empty());
}

TEST_CASE(short_count_bad_inputs) {
    const std::string good = short_vcd({{1, 8}});
    auto fails = [&](const std::string& name, const std::string& text) {
        std::string out;
        int status = -1;
        run_short(name, text, out, "0", &status);
        if (status != 2 || !out.empty()) fail(name + ": expected a failure", __FILE__, __LINE__);
    };
    std::string s;
    fails("vcd_empty.vcd", "");
    fails("vcd_no_timescale.vcd", good.substr(good.find("$var")));
    s = good; s.replace(s.find("1 fs"), 4, "3 fs"); fails("vcd_bad_timescale.vcd", s);
    s = good; s.replace(s.find("d_r3"), 4, "d_q3"); fails("vcd_missing_wire.vcd", s);
    s = good; s.insert(s.find("#2000000"), "#1x5\n"); fails("vcd_garbled_time.vcd", s);
    s = good; s.insert(s.find("#2000000"), "1?\n"); fails("vcd_undeclared.vcd", s);
    s = good; s.insert(s.find("#2000000"), "b101 !\n"); fails("vcd_vector_change.vcd", s);
    s = good; s.insert(s.find("#10000000"), "#9000000\n"); s.insert(s.find("#9000000") + 9, "#8000000\n");
    fails("vcd_time_back.vcd", s);
    s = good; s.replace(s.find("#10300000\n1\""), 12, "#10300000\nx\""); fails("vcd_unknown_valid.vcd", s);
    s = good; s.replace(s.find("$var wire 1 # d_r4"), 18, "$var wire 5 # d_r4"); fails("vcd_vector_var.vcd", s);
    s = good; s.insert(s.find("#22000000\n"), "#20000000\nx#\n");
    fails("vcd_unknown_bit.vcd", s);   // d_r4 unknown from 20 ns, read at 26 ns
    std::string out, err;
    CHECK(run_pllmeasure({"short", work_path("no_such.vcd"), "--clk", "d_clk", "--valid", "d_r15", "--bits",
                          kBits, "--from", "0"}, out, err) == 2);
}

namespace {

const double kT = 4e-9;   // reference period

// Edges of 11 reference cycles from 1 ns; fb trails each by e[k].
void edges_of(const std::vector<double>& e, std::vector<double>& ref, std::vector<double>& fb) {
    ref.clear();
    fb.clear();
    for (size_t k = 0; k < e.size(); ++k) {
        ref.push_back(1e-9 + k * kT);
        fb.push_back(ref.back() + e[k]);
    }
}

// counts[k] tank crossings evenly in [fb_k, fb_k+1), and 7.5 GHz crossings for 1 ns
// before the first and 2 ns after the last.
std::vector<double> tank_of(const std::vector<double>& fb, const std::vector<int>& counts) {
    const double T = 1 / 7.5e9;
    std::vector<double> t;
    for (double x = fb.front() - 1e-9 + 0.5 * T; x < fb.front(); x += T) t.push_back(x);
    for (size_t k = 0; k + 1 < fb.size(); ++k) {
        const double w = fb[k + 1] - fb[k];
        for (int j = 0; j < counts[k]; ++j) t.push_back(fb[k] + (j + 0.5) * w / counts[k]);
    }
    for (double x = fb.back() + 0.5 * T; x < fb.back() + 2e-9; x += T) t.push_back(x);
    return t;
}

// vd stepping by step[k] 100 ps after the later of ref_k and fb_k (the pump's pulse).
Signal vd_of(const std::vector<double>& ref, const std::vector<double>& fb, const std::vector<double>& step) {
    Signal s;
    s.t = uniform_times(2e-12, ref.back() + 2e-9);
    for (double t : s.t) {
        double v = 0.1;
        for (size_t k = 0; k < step.size(); ++k) {
            const double at = std::max(ref[k], fb[k]) + 100e-12;
            if (t >= at) v += step[k] * std::min(1.0, (t - at) / 100e-12);
        }
        s.x.push_back(v);
    }
    return s;
}

std::vector<double> decaying(double e0, double tau_cycles) {
    std::vector<double> e;
    for (int k = 0; k < 11; ++k) e.push_back(e0 * std::exp(-k / tau_cycles));
    return e;
}

}  // namespace

// fb lagging 300 ps decaying, 30 tank cycles a feedback cycle, vd rising every cycle (Kv > 0).
TEST_CASE(first_cycles_right_count_and_sign) {
    std::vector<double> ref, fb;
    const auto e = decaying(300e-12, 8);
    edges_of(e, ref, fb);
    std::vector<double> step;
    for (double x : e) step.push_back(2e-3 * x / 300e-12);
    const auto c = first_cycles(ref, fb, tank_of(fb, std::vector<int>(10, 30)), vd_of(ref, fb, step), 0.5e-9,
                                10, 30, 2.6e8, 0.2e-9, 0.5e-9, 0.8e-9, 20e-12);
    CHECK(c.count_error == 0);
    CHECK(c.correction_ok);
    CHECK(c.counts.size() == 10);
    CHECK_NEAR(c.e[0], 300e-12, 1e-18);
    CHECK_NEAR(c.dvd[0], 2e-3, 1e-9);
    CHECK_NEAR(c.least_correction, 2e-3 * std::exp(-9.0 / 8), 1e-9);
    // Kv negative: the same vd moves the wrong way
    CHECK(!first_cycles(ref, fb, tank_of(fb, std::vector<int>(10, 30)), vd_of(ref, fb, step), 0.5e-9, 10, 30,
                        -2.6e8, 0.2e-9, 0.5e-9, 0.8e-9, 20e-12).correction_ok);
    // fb leading (ref and fb swapped): e < 0, so vd rising is the wrong way
    CHECK(!first_cycles(fb, ref, tank_of(ref, std::vector<int>(10, 30)), vd_of(fb, ref, step), 0.5e-9, 10, 30,
                        2.6e8, 0.2e-9, 0.5e-9, 0.8e-9, 20e-12).correction_ok);
    // fb leading with vd falling: right
    std::vector<double> down;
    for (double x : step) down.push_back(-x);
    CHECK(first_cycles(fb, ref, tank_of(ref, std::vector<int>(10, 30)), vd_of(fb, ref, down), 0.5e-9, 10, 30,
                       2.6e8, 0.2e-9, 0.5e-9, 0.8e-9, 20e-12).correction_ok);
}

// One cycle of ten corrected the wrong way, first or last: not ok.
TEST_CASE(first_cycles_one_wrong_correction) {
    std::vector<double> ref, fb;
    const auto e = decaying(300e-12, 8);
    edges_of(e, ref, fb);
    for (size_t bad : {size_t(0), size_t(6), size_t(9)}) {
        std::vector<double> step(11, 1e-3);
        step[bad] = -0.2e-3;
        const auto c = first_cycles(ref, fb, tank_of(fb, std::vector<int>(10, 30)), vd_of(ref, fb, step), 0.5e-9,
                                    10, 30, 2.6e8, 0.2e-9, 0.5e-9, 0.8e-9, 20e-12);
        CHECK(!c.correction_ok);
        CHECK_NEAR(c.least_correction, -0.2e-3, 1e-9);
    }
}

// vd steps up 2 mV at each pulse and falls back 3 mV between pulses (C2's charge spreading
// into C1): every correction is right though vd ends each whole cycle lower; a step down
// at one pulse is wrong. A settle point past the next cycle's start cannot be judged.
TEST_CASE(first_cycles_move_across_the_pulse) {
    std::vector<double> ref, fb;
    edges_of(decaying(300e-12, 8), ref, fb);
    const auto tank = tank_of(fb, std::vector<int>(10, 30));
    auto vd_with = [&](size_t wrong) {
        Signal s;
        s.t = uniform_times(2e-12, ref.back() + 2e-9);
        for (double t : s.t) {
            double v = 0;
            for (size_t k = 0; k < ref.size(); ++k) {
                const double at = std::max(ref[k], fb[k]) + 100e-12;
                if (t >= at) v += (k == wrong ? -2e-3 : 2e-3) * std::min(1.0, (t - at) / 100e-12);
                if (t >= at + 1.5e-9) v -= 3e-3 * std::min(1.0, (t - at - 1.5e-9) / 1e-9);
            }
            s.x.push_back(v);
        }
        return s;
    };
    const auto c = first_cycles(ref, fb, tank, vd_with(99), 0.5e-9, 10, 30, 2.6e8, 0.2e-9, 0.5e-9, 0.8e-9, 20e-12);
    CHECK(c.correction_ok);
    CHECK_NEAR(c.least_correction, 2e-3, 1e-9);
    for (size_t wrong : {size_t(0), size_t(5), size_t(9)})
        CHECK(!first_cycles(ref, fb, tank, vd_with(wrong), 0.5e-9, 10, 30, 2.6e8, 0.2e-9, 0.5e-9, 0.8e-9, 20e-12).correction_ok);
    CHECK_THROWS(first_cycles(ref, fb, tank, vd_with(99), 0.5e-9, 10, 30, 2.6e8, 0.2e-9, 3.8e-9, 0.8e-9, 20e-12));
}

// A ripple of 30 mV at the tank's frequency and 20 mV at half of it (the /2) on 2 mV steps:
// the means over even numbers of whole tank cycles leave the steps.
TEST_CASE(first_cycles_tank_ripple) {
    std::vector<double> ref, fb;
    edges_of(decaying(300e-12, 8), ref, fb);
    const auto tank = tank_of(fb, std::vector<int>(10, 30));
    Signal vd = vd_of(ref, fb, std::vector<double>(11, 2e-3));
    for (size_t i = 0; i < vd.t.size(); ++i) {
        const double t = vd.t[i];
        auto it = std::upper_bound(tank.begin(), tank.end(), t);
        if (it == tank.begin() || it == tank.end()) continue;
        const size_t j = static_cast<size_t>(it - tank.begin()) - 1;
        const double phase = j + (t - tank[j]) / (tank[j + 1] - tank[j]);
        vd.x[i] += 30e-3 * std::sin(2 * M_PI * phase) + 20e-3 * std::sin(M_PI * phase);
    }
    const auto c = first_cycles(ref, fb, tank, vd, 0.5e-9, 10, 30, 2.6e8, 0.2e-9, 0.5e-9, 0.8e-9, 20e-12);
    CHECK(c.correction_ok);
    for (double d : c.dvd) CHECK_NEAR(d, 2e-3, 0.05e-3);
    // a window too short for two whole tank cycles cannot be judged
    CHECK_THROWS(first_cycles(ref, fb, tank, vd, 0.5e-9, 10, 30, 2.6e8, 0.2e-9, 0.5e-9, 0.2e-9, 20e-12));
}

// Counts 31 and 28 in both orders give -2; 60 (twice) gives +30; 15 (half) -15.
TEST_CASE(first_cycles_worst_count) {
    std::vector<double> ref, fb;
    edges_of(decaying(300e-12, 8), ref, fb);
    const std::vector<double> step(11, 1e-3);
    auto error_of = [&](std::vector<int> counts) {
        return first_cycles(ref, fb, tank_of(fb, counts), vd_of(ref, fb, step), 0.5e-9, 10, 30, 2.6e8, 0.2e-9, 0.5e-9, 0.8e-9,
                            20e-12).count_error;
    };
    std::vector<int> c(10, 30);
    c[2] = 31; c[5] = 28;
    CHECK(error_of(c) == -2);
    c[2] = 28; c[5] = 31;
    CHECK(error_of(c) == -2);
    c[2] = 32; c[5] = 29;
    CHECK(error_of(c) == 2);
    CHECK(error_of(std::vector<int>(10, 60)) == 30);
    CHECK(error_of(std::vector<int>(10, 15)) == -15);
}

TEST_CASE(first_cycles_cannot_judge) {
    std::vector<double> ref, fb;
    edges_of(decaying(300e-12, 8), ref, fb);
    const auto tank = tank_of(fb, std::vector<int>(10, 30));
    const auto vd = vd_of(ref, fb, std::vector<double>(11, 1e-3));
    // too few ref edges after from
    CHECK_THROWS(first_cycles(ref, fb, tank, vd, 2e-9, 10, 30, 2.6e8, 0.2e-9, 0.5e-9, 0.8e-9, 20e-12));
    // the tank record stops before the last feedback edge
    CHECK_THROWS(first_cycles(ref, fb, std::vector<double>(tank.begin(), tank.end() - 20), vd, 0.5e-9, 10, 30,
                              2.6e8, 0.2e-9, 0.5e-9, 0.8e-9, 20e-12));
    CHECK_THROWS(first_cycles(ref, fb, {}, vd, 0.5e-9, 10, 30, 2.6e8, 0.2e-9, 0.5e-9, 0.8e-9, 20e-12));
    // Kv of no sign
    CHECK_THROWS(first_cycles(ref, fb, tank, vd, 0.5e-9, 10, 30, 0, 0.2e-9, 0.5e-9, 0.8e-9, 20e-12));
    // a phase error under the floor has no sign to judge
    std::vector<double> r2, f2;
    edges_of(decaying(300e-12, 2), r2, f2);   // 300 ps down to 2 ps
    CHECK_THROWS(first_cycles(r2, f2, tank_of(f2, std::vector<int>(10, 30)), vd_of(r2, f2, std::vector<double>(11, 1e-3)),
                              0.5e-9, 10, 30, 2.6e8, 0.2e-9, 0.5e-9, 0.8e-9, 20e-12));
}

namespace {

// The loop's window as ngspice writes it: ref and fb at the detector (fb 300 ps late),
// the tank at f_tank, vtp rising and vtn falling by rate V/s each.
std::string write_window(const std::string& name, double f_tank, double rate) {
    const std::string path = work_path(name);
    const double phase = 0.37 / f_tank;   // no tank crossing on a feedback edge
    write_wrdata(path, {"v(x1.ref)", "v(fb)", "v(x1.vtp)", "v(x1.vtn)", "v(x1.outp)", "v(x1.outn)"},
                 {clock_wave(kT, 1e-9, 40e-12, 0, 1.2), clock_wave(kT, 1.3e-9, 40e-12, 0, 1.2),
                  [=](double t) { return 0.5 + rate * t; }, [=](double t) { return 0.7 - rate * t; },
                  [=](double t) { return 1.0 + 0.4 * std::sin(2 * M_PI * f_tank * (t - phase)); },
                  [=](double t) { return 1.0 - 0.4 * std::sin(2 * M_PI * f_tank * (t - phase)); }},
                 uniform_times(1e-12, 48e-9));
    return path;
}

std::vector<std::string> tr10_args(const std::string& path, const std::string& kv = "2.6e8") {
    return {"tr10", path, "--ref", "v(x1.ref)", "--fb", "v(fb)", "--level", "0.6", "--tank", "v(x1.outp)",
            "--tank-minus", "v(x1.outn)", "--vd", "v(x1.vtp)", "--vd-minus", "v(x1.vtn)", "--from", "0.5e-9",
            "--kv", kv};
}

}  // namespace

// The command on a file: a 7.5 GHz tank counts 30, 7.75 GHz 31, 15 GHz 60 (not both
// edges of 7.5 GHz); vd rising with fb lagging is right for Kv > 0, wrong for Kv < 0.
TEST_CASE(tr10_command) {
    std::string out, err;
    CHECK(run_pllmeasure(tr10_args(write_window("tr10_30.txt", 7.5e9, 1e6)), out, err) == 0);
    CHECK_NEAR(figure(out, "tr10_count_error"), 0, 0);
    CHECK_NEAR(figure(out, "tr10_correction_ok"), 1, 0);
    CHECK_NEAR(figure(out, "tr10_cycles"), 10, 0);
    CHECK_NEAR(figure(out, "tr10_first_error_ps"), 300, 0.5);
    // vd rises 2e6 V/s; the means' centres lie about 300 ps + guard 0.2 ns + settle 0.5 ns
    // + the 0.8 ns window apart (less the part of a tank cycle that fits no window)
    CHECK_NEAR(figure(out, "tr10_least_correction_mv"), 2 * 1e6 * 1.8e-9 * 1e3, 0.3);
    CHECK(run_pllmeasure(tr10_args(work_path("tr10_30.txt"), "-2.6e8"), out, err) == 0);
    CHECK_NEAR(figure(out, "tr10_correction_ok"), 0, 0);
    CHECK(run_pllmeasure(tr10_args(write_window("tr10_31.txt", 7.75e9, 1e6)), out, err) == 0);
    CHECK_NEAR(figure(out, "tr10_count_error"), 1, 0);
    CHECK(run_pllmeasure(tr10_args(write_window("tr10_60.txt", 15e9, 1e6)), out, err) == 0);
    CHECK_NEAR(figure(out, "tr10_count_error"), 30, 0);
    CHECK(run_pllmeasure(tr10_args(write_window("tr10_down.txt", 7.5e9, -1e6)), out, err) == 0);
    CHECK_NEAR(figure(out, "tr10_correction_ok"), 0, 0);
}

TEST_CASE(tr10_bad_inputs) {
    const std::string path = write_window("tr10_bad.txt", 7.5e9, 1e6);
    std::string out, err;
    auto args = tr10_args(path);
    args[11] = "v(x1.outq)";                  // --tank-minus names no column
    CHECK(run_pllmeasure(args, out, err) == 2);
    CHECK(out.empty());
    args = tr10_args(path);
    args.erase(args.end() - 2, args.end());   // no --kv
    CHECK(run_pllmeasure(args, out, err) == 2);
    args = tr10_args(path);
    args[args.size() - 3] = "10e-9";          // from 10 ns: fewer than 11 ref edges left
    CHECK(run_pllmeasure(args, out, err) == 2);
    CHECK(run_pllmeasure(tr10_args(work_path("no_such_window.txt")), out, err) == 2);
    write_text(work_path("tr10_garbled.txt"), " time v(x1.ref)\n 0 0\n 1e-9 1.2 3\n");
    CHECK(run_pllmeasure(tr10_args(work_path("tr10_garbled.txt")), out, err) == 2);
    CHECK(out.empty());
}
