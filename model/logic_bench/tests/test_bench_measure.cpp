// Tests of the logic bench's measurement code (bench_measure.hpp, spread.hpp, and the
// monitor's window as logic_run.hpp takes it): signals with known answers, unequal values
// in both orders where a worst is picked, and missing or garbled input, which must fail.
#include "../../tests/check.hpp"
#include "logic_bench/bench_measure.hpp"
#include "logic_bench/logic_run.hpp"
#include "logic_bench/spread.hpp"
#include "measure_error.hpp"

#include <cmath>
#include <fstream>
#include <limits>
#include <stdexcept>

namespace {

const double kNaN = std::numeric_limits<double>::quiet_NaN();

std::string write_file(const std::string& name, const std::string& text) {
    const std::string path = work_dir() + "/" + name;
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path);
    return path;
}

// A record of clk_logic edges every 8 ns with the VCO at f_before up to edge k_step and
// f_after from there.
ClockRecord record(size_t edges, double f_before, double f_after, size_t k_step) {
    ClockRecord r;
    double cycles = 0;
    for (size_t k = 0; k < edges; ++k) {
        if (k > 0) cycles += 8e-9 * (k <= k_step ? f_before : f_after);
        r.add(k * 8e-9, cycles);
    }
    return r;
}

}  // namespace

// 7.5 GHz over 2048 clk_logic cycles (16.384 us) is 122 880 VCO cycles: 2048 edges of fb_mon.
TEST_CASE(monitor_error_known_answers) {
    CHECK_NEAR(monitor_expected_count(122880, 30), 2048, 1e-12);
    CHECK_NEAR(monitor_error_pct(2048, 122880, 30), 0, 1e-12);
    CHECK_NEAR(monitor_error_pct(2049, 122880, 30), 100.0 / 2048, 1e-12);     // +0.0488 %
    CHECK_NEAR(monitor_error_pct(2047, 122880, 30), -100.0 / 2048, 1e-12);    // the sign kept
    // rising edges alone would read half: -50 %, never near 0
    CHECK_NEAR(monitor_error_pct(1024, 122880, 30), -50, 1e-12);
    // 8 % fast: 132 710.4 cycles, 2211.84 expected; 2212 reads +0.0072 %
    CHECK_NEAR(monitor_error_pct(2212, 122880 * 1.08, 30), 100 * (2212 - 2211.84) / 2211.84, 1e-12);
}

TEST_CASE(monitor_error_garbled_input_fails) {
    CHECK_THROWS(monitor_error_pct(2048, 0, 30));
    CHECK_THROWS(monitor_error_pct(2048, -122880, 30));
    CHECK_THROWS(monitor_error_pct(2048, kNaN, 30));
    CHECK_THROWS(monitor_error_pct(2048, 122880, 0));
    CHECK_THROWS(monitor_error_pct(2048, 122880, kNaN));
    CHECK_THROWS(monitor_error_pct(-1, 122880, 30));
    CHECK_THROWS(monitor_error_pct(kNaN, 122880, 30));
}

// The window: W cycles ending `lag` edges before the edge the reading was seen at.
TEST_CASE(clock_record_window_known_answers) {
    const ClockRecord steady = record(3000, 7.5e9, 7.5e9, 0);
    CHECK_NEAR(steady.window_cycles(2999, 2048, 9), 122880, 1e-6);
    CHECK_NEAR(steady.cycles_between(0, 1), 60, 1e-9);
    // 7.5 GHz to edge 1000, 9 GHz after: the window [2999 - 9 - 2048, 2999 - 9] = [942, 2990]
    // holds 58 cycles at 7.5 GHz and 1990 at 9 GHz
    const ClockRecord step = record(3000, 7.5e9, 9e9, 1000);
    CHECK_NEAR(step.window_cycles(2999, 2048, 9), 58 * 60 + 1990 * 72, 1e-6);
    // one edge of lag more moves one cycle from 9 to 7.5 GHz: 12 fewer
    CHECK_NEAR(step.window_cycles(2999, 2048, 10), 58 * 60 + 1990 * 72 - 12, 1e-6);
    CHECK_NEAR(step.time(5), 40e-9, 1e-18);
}

TEST_CASE(clock_record_garbled_input_fails) {
    ClockRecord r;
    r.add(0, 0);
    r.add(8e-9, 60);
    CHECK_THROWS(r.add(8e-9, 120));        // not after the last edge
    CHECK_THROWS(r.add(4e-9, 120));        // before it
    CHECK_THROWS(r.add(16e-9, 30));        // the cycle count going back
    CHECK_THROWS(r.add(kNaN, 180));
    CHECK_THROWS(r.window_cycles(1, 2048, 9));   // the window starts before the record
    CHECK_THROWS(r.window_cycles(1, 0, 0));      // an empty window
    CHECK_THROWS(r.cycles_between(1, 1));
    CHECK_THROWS(r.cycles_between(0, 5));
    CHECK_THROWS(r.time(2));
}

// Episodes of lock and flag high together, counted once each however long they last.
TEST_CASE(false_flags_known_answer) {
    FlagCounter c;
    c.add(0, false, true);    // flag without lock: not false
    c.add(1, true, false);
    c.add(2, true, true);     // 1
    c.add(3, true, true);
    c.add(4, true, false);
    c.add(5, true, true);     // 2
    c.add(6, false, true);
    c.add(7, true, true);     // 3
    c.add(7, true, true);     // a second sample at the same time
    CHECK(c.episodes() == 3);
    CHECK(c.samples() == 9);
    FlagCounter none;
    none.add(0, true, false);
    none.add(1, false, true);
    CHECK(none.episodes() == 0);
}

TEST_CASE(false_flags_garbled_input_fails) {
    FlagCounter c;
    c.add(1e-6, true, false);
    CHECK_THROWS(c.add(0.5e-6, true, true));   // out of time order
    CHECK_THROWS(c.add(kNaN, true, true));
}

// The worst by magnitude keeps its sign, whichever order the values come in.
TEST_CASE(worst_both_orders) {
    Worst a;
    a.add(-0.05);
    a.add(0.03);
    CHECK_NEAR(a.value(), -0.05, 0);
    Worst b;
    b.add(0.03);
    b.add(-0.05);
    CHECK_NEAR(b.value(), -0.05, 0);
    Worst c;
    c.add(0.05);
    c.add(-0.03);
    CHECK_NEAR(c.value(), 0.05, 0);
    Worst d;
    d.add(-0.03);
    d.add(0.05);
    CHECK_NEAR(d.value(), 0.05, 0);
    CHECK(d.count() == 2);
    Worst empty;
    CHECK_THROWS(empty.value());
    CHECK_THROWS(empty.add(kNaN));
}

TEST_CASE(spread_known_answers) {
    const auto sets = read_spread(write_file("spread_ok.tsv",
                                             "# a comment\nname icp_r r c kv f\n"
                                             "a 1.08 1.12 0.9 0.85 1.02   # trailing comment\n"
                                             "b\t0.92\t0.89\t1.1\t1.15\t0.98\n"));
    CHECK(sets.size() == 2);
    CHECK(sets[0].name == "a" && sets[1].name == "b");
    LoopParams p{};
    p.fref = 250e6;
    p.N = 30;
    p.Icp = 22.4e-6;
    p.overlap = 150e-12;
    p.R = 38e3;
    p.C1 = 18e-12;
    p.C2h = 0.75e-12;
    p.vdmax = 0.7;
    const LoopParams q = spread_params(p, sets[0]);
    CHECK_NEAR(q.R, 38e3 * 1.12, 1e-6);
    CHECK_NEAR(q.Icp, 22.4e-6 * 1.08 / 1.12, 1e-15);
    CHECK_NEAR(q.Icp * q.R, 22.4e-6 * 38e3 * 1.08, 1e-12);   // Icp R moves by icp_r alone
    CHECK_NEAR(q.C1, 18e-12 * 0.9, 1e-24);
    CHECK_NEAR(q.C2h, 0.75e-12 * 0.9, 1e-24);
    // a band 7.5 GHz + 200 MHz/V vd: kv 2 about vd = 0, then x 1.1
    Tuning t;
    t.band[3] = TuningCurve{{-0.7, 0, 0.7}, {7.5e9 - 140e6, 7.5e9, 7.5e9 + 140e6}};
    const Tuning s = scaled_tuning(t, 2, 1.1);
    CHECK_NEAR(s.curve(3).at(0), 8.25e9, 1);
    CHECK_NEAR(s.curve(3).at(0.7), 1.1 * (7.5e9 + 280e6), 1);
    CHECK_NEAR(s.curve(3).at(-0.35), 1.1 * (7.5e9 - 140e6), 1);
}

TEST_CASE(spread_garbled_input_fails) {
    CHECK_THROWS(read_spread(work_dir() + "/no_such_spread.tsv"));
    CHECK_THROWS(read_spread(write_file("spread_empty.tsv", "# nothing\n")));
    CHECK_THROWS(read_spread(write_file("spread_noset.tsv", "name icp_r r c kv f\n")));
    CHECK_THROWS(read_spread(write_file("spread_header.tsv", "name icp r c kv f\na 1 1 1 1 1\n")));
    CHECK_THROWS(read_spread(write_file("spread_short.tsv", "name icp_r r c kv f\na 1 1 1 1\n")));
    CHECK_THROWS(read_spread(write_file("spread_long.tsv", "name icp_r r c kv f\na 1 1 1 1 1 1\n")));
    CHECK_THROWS(read_spread(write_file("spread_twice.tsv", "name icp_r r c kv f\na 1 1 1 1 1\na 1 1 1 1 1\n")));
    CHECK_THROWS(read_spread(write_file("spread_word.tsv", "name icp_r r c kv f\na 1 1 x 1 1\n")));
    CHECK_THROWS(read_spread(write_file("spread_unit.tsv", "name icp_r r c kv f\na 1 1 1 1 1k\n")));
    CHECK_THROWS(read_spread(write_file("spread_range.tsv", "name icp_r r c kv f\na 1 1 1 0 1\n")));
    CHECK_THROWS(read_spread(write_file("spread_pct.tsv", "name icp_r r c kv f\na 8 1 1 1 1\n")));
}

// The monitor through the model: the VCO held at 7.125 GHz in the failed state (every band
// 5 % low); the reading and the model's window give the error, within one count.
TEST_CASE(monitor_reading_through_the_model) {
    const LoopParams p = [] {
        LoopParams q{};
        q.fref = 250e6;
        q.N = 30;
        q.Icp = 22.4e-6;
        q.overlap = 150e-12;
        q.R = 38e3;
        q.C1 = 18e-12;
        q.C2h = 0.6e-12;
        q.vdmax = 0.7;
        return q;
    }();
    Tuning t;
    for (int b = 0; b < 8; ++b) {   // every band 5 % low and more, flat
        const double f = 0.95 * 7.5e9 * std::pow(0.98, b);
        t.band[b] = TuningCurve{{-0.7, 0.7}, {f, f}};
    }
    LogicRun r(p, t);
    r.run_until([](const PllModel& m) { return m.pins().cal_fail; }, 100e-6);
    CHECK(r.pins().cal_fail && r.pins().band == 0);
    const auto m = r.next_reading(false, r.time() + 40e-6);
    CHECK(m.has_value());
    if (!m) return;
    CHECK(m->value == 1945 || m->value == 1946);   // 0.95 x 2048 = 1945.6
    CHECK(m->error_pct.has_value());
    if (m->error_pct) CHECK_NEAR(*m->error_pct, 100 * (m->value - 1945.6) / 1945.6, 1e-6);
    CHECK(m->flag && m->valid && !m->lock_at_seen);
    CHECK(r.false_flags() == 0 && r.lock_with_cal_fail() == 0);
}
