// cases: the logic bench's cases around the loop model (cases.hpp).
//
// Every case builds its own run (LogicRun: the model with the Verilated logic, reset released
// at 20 ns), acts on it through the bench's API (pllmodel.hpp) and the register port, and
// checks what a PLL user would expect. Three checks close every case (`closing`): lock and
// cal_fail are never high together, the monitor never flags while lock is high (each such
// flag also counts in false_flags), and every rise of pfd_en comes at least the logic's
// release settle (3 clk_logic cycles, 24 ns: pll_logic_pkg's RELEASE_SETTLE) after the last
// change of the band (or after the run's start, when the band has not changed).
//
// Targets: N fref = 7.5 GHz. A search count is 512 edges at 7.5 GHz, so one count is
// 1/512 = 0.195 %; a kept band is right when its frequency at vd = 0 (the preset) is the
// nearest to 7.5 GHz within two counts (each of the two counts compared may be off by one).
#include "logic_bench/cases.hpp"
#include "logic_bench/logic_run.hpp"
#include "loop/trim.hpp"
#include "measure_error.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>

namespace {

constexpr double kUs = 1e-6;
constexpr double kCount = 1.0 / 512;        // one search count, as a fraction
constexpr double kLockLimit = 40e-6;        // the lock-time row (model): 40 us from reset
constexpr double kMonLimitPct = 0.1;        // the monitor-accuracy row
constexpr double kEdgeOffset = 0.0025;      // targets 0.25 % (1.3 counts) inside a band's edge
constexpr double kDeadIcp = 1e-15;          // a dead pump: 1 fA a line
constexpr double kReleaseSettle = 3 * 8e-9; // the band's hold before a release (RELEASE_SETTLE)

// The least time from the band's last change (or the run's start) to a rise of pfd_en, over
// every rise in the run; negative when pfd_en never rose.
double release_band_hold(const LogicRun& r) {
    const auto& c = r.changes();
    double least = -1, t_band = c.empty() ? 0 : c.front().t;
    for (size_t i = 1; i < c.size(); ++i) {
        if (c[i].pins.band != c[i - 1].pins.band) t_band = c[i].t;
        if (c[i].pins.pfd_en && !c[i - 1].pins.pfd_en) {
            const double gap = c[i].t - t_band;
            if (least < 0 || gap < least) least = gap;
        }
    }
    return least;
}

std::string fmt(double v, int prec = 3) {
    char b[48];
    std::snprintf(b, sizeof b, "%.*f", prec, v);
    return b;
}
std::string fmt_signed(double v, int prec = 4) {
    if (std::fabs(v) < 0.5 * std::pow(10.0, -prec)) v = 0;   // no "-0.0000"
    char b[48];
    std::snprintf(b, sizeof b, "%+.*f", prec, v);
    return b;
}

class CaseLog {
public:
    explicit CaseLog(const std::string& name) { r_.name = name; }
    void check(bool ok, const std::string& what) {
        ++r_.checks;
        if (!ok) r_.failed.push_back(what);
    }
    void fig(const std::string& name, const std::string& value) { r_.figures.push_back(name + " " + value); }
    void fig(const std::string& name, double v, int prec = 3) { fig(name, fmt(v, prec)); }
    // A monitor reading: it must be there, valid, within the row's 0.1 % of the model's true
    // mean over its window, and flagged exactly when the logic's rule says (10 or more
    // counts from 2048).
    void monitor(const std::optional<MonitorReading>& m, const std::string& where) {
        check(m.has_value(), "a monitor reading " + where);
        if (!m) return;
        check(m->valid, "the monitor reading " + where + " is valid");
        check(m->error_pct.has_value(), "the monitor's window " + where + " lies in the run's record");
        fig("mon_" + where, std::to_string(m->value));
        if (m->error_pct) {
            fig("mon_err_" + where + "_pct", fmt_signed(*m->error_pct));
            check(std::fabs(*m->error_pct) <= kMonLimitPct,
                  "the monitor " + where + " reads within 0.1 % of the model (" + fmt_signed(*m->error_pct) + " %)");
            (m->lock_at_seen ? r_.monitor_locked_pct : r_.monitor_unlocked_pct).push_back(*m->error_pct);
        }
        const bool off = std::abs(static_cast<int>(m->value) - 2048) >= 10;
        check(m->flag == off, "the monitor " + where + " flags exactly when it reads 10 or more counts from 2048");
    }
    // The checks made in every case.
    CaseResult closing(const LogicRun& run) {
        check(run.lock_with_cal_fail() == 0, "lock and cal_fail never high together (" +
                                                 std::to_string(run.lock_with_cal_fail()) + " times)");
        r_.false_flags = run.false_flags();
        check(run.false_flags() == 0, "no monitor flag while lock is high (" + std::to_string(run.false_flags()) + ")");
        const double hold = release_band_hold(run);
        r_.release_hold_ns = hold < 0 ? -1 : hold * 1e9;
        check(hold < 0 || hold >= kReleaseSettle - 1e-12,
              "every rise of pfd_en at least 24 ns after the band's last change (least " + fmt(hold * 1e9, 1) + " ns)");
        return r_;
    }
    CaseResult& result() { return r_; }

private:
    CaseResult r_;
};

double f0(const Tuning& t, int b) { return t.curve(b).at(0); }

int nearest_band(const Tuning& t, double ft) {
    int best = -1;
    for (const auto& [b, c] : t.band)
        if (best < 0 || std::fabs(f0(t, b) - ft) < std::fabs(f0(t, best) - ft)) best = b;
    return best;
}

// The kept band is the nearest at vd = 0, within two counts.
bool nearest_within_counts(const Tuning& t, int kept, double ft) {
    if (!t.band.count(kept)) return false;
    const double best = std::fabs(f0(t, nearest_band(t, ft)) - ft);
    return std::fabs(f0(t, kept) - ft) <= best + 2 * kCount * ft;
}

// The kept band's centre (vd = 0) within half a band of the target, plus one count: half the
// step to the neighbour on the target's side (the other neighbour at the bank's ends).
bool within_half_band(const Tuning& t, int kept, double ft) {
    if (!t.band.count(kept)) return false;
    const double fk = f0(t, kept);
    int nb = ft > fk ? kept - 1 : kept + 1;     // less code is higher frequency
    if (!t.band.count(nb)) nb = ft > fk ? kept + 1 : kept - 1;
    if (!t.band.count(nb)) return false;
    return std::fabs(fk - ft) <= std::fabs(f0(t, nb) - fk) / 2 + kCount * ft;
}

LoopParams dead_pump(LoopParams p) {
    p.Icp = kDeadIcp;
    return p;
}

double target(const LoopParams& p) { return p.N * p.fref; }

auto lock_or_fail = [](const PllModel& m) { return m.pins().lock || m.pins().cal_fail; };

// Lock from reset through the search: lock within the row's 40 us, no cal_fail, the kept band
// the nearest; then lock holds through the first monitor window in lock, which reads right
// and does not flag; STATUS agrees with the pins. Returns whether it locked.
bool lock_from_reset_checks(LogicRun& r, CaseLog& L, const Tuning& t, bool monitor = true) {
    const double ft = target(r.model().params());
    r.run_until(lock_or_fail, r.t_reset() + 100 * kUs);
    const bool locked = r.pins().lock;
    L.check(locked, "lock rises from reset");
    L.check(!r.pins().cal_fail, "no cal_fail on the way to lock");
    if (!locked) {
        L.fig("band", r.pins().band, 0);
        return false;
    }
    const double t_lock = r.time();
    const double lock_us = (t_lock - r.t_reset()) / kUs;
    L.result().lock_time_us = lock_us;
    L.fig("lock_time_us", lock_us, 2);
    L.fig("band", r.pins().band, 0);
    L.fig("vd_v", r.model().vd(), 3);
    L.check(lock_us <= kLockLimit / kUs, "lock within 40 us of reset (" + fmt(lock_us, 2) + " us)");
    const int kept = r.pins().band;
    L.check(nearest_within_counts(t, kept, ft), "the kept band " + std::to_string(kept) +
                                                    " is the nearest to 7.5 GHz (band " +
                                                    std::to_string(nearest_band(t, ft)) + ")");
    L.check(within_half_band(t, kept, ft), "the kept band's centre lies within half a band of 7.5 GHz");
    const Status s = r.status();
    L.check(s.lock && s.cal_done && !s.cal_fail && !s.lol && s.state == kLocked && s.band == kept && s.reruns == 0,
            "STATUS at lock: lock, cal_done, LOCKED, the pins' band, no lol, no re-run");
    if (monitor) {
        const auto m = r.next_reading(false, t_lock + 40 * kUs);
        L.monitor(m, "lock");
        L.check(r.falls(&LogicPins::lock).empty(), "lock holds through the first monitor window");
        L.check(r.pins().lock, "still locked at the first monitor reading");
    }
    return true;
}

// ---------------------------------------------------------------- the cases

CaseResult lock_from_reset(const BenchInputs& in) {
    CaseLog L("lock_from_reset");
    LogicRun r(in.params, in.tuning);
    if (lock_from_reset_checks(r, L, in.tuning)) {
        const uint16_t sh = r.read(kShort);
        L.fig("short", sh & 31u, 0);
        L.check((sh >> 15) && !((sh >> 14) & 1u) && (sh & 31u) == 8, "SHORT reads 8, valid, at lock");
        const double t1 = r.time();
        r.run_to(t1 + 20 * kUs);
        L.check(r.falls(&LogicPins::lock).empty(), "lock stays high 20 us more");
    }
    return L.closing(r);
}

// R2: 7.5 GHz 0.25 % inside the edge between bands b and b + 1, on the side of `near`; or,
// with b = -1 or 7 (one band), inside the bank's outer edge of band 0 or band 7.
CaseResult band_edge(const BenchInputs& in, const std::string& name, int b, int near) {
    CaseLog L(name);
    const Tuning& t0 = in.tuning;
    const double ft = target(in.params);
    double k;
    if (b < 0) {   // band 0's upper edge: half its step to band 1 above its centre
        const double edge = f0(t0, 0) + (f0(t0, 0) - f0(t0, 1)) / 2;
        k = (1 + kEdgeOffset) * ft / edge;
    } else if (b >= 7) {   // band 7's lower edge
        const double edge = f0(t0, 7) - (f0(t0, 6) - f0(t0, 7)) / 2;
        k = (1 - kEdgeOffset) * ft / edge;
    } else {
        const double mid = (f0(t0, b) + f0(t0, b + 1)) / 2;
        // nearer band b (the faster): the edge a little below 7.5 GHz
        k = (near == b ? 1 / (1 + kEdgeOffset) : 1 / (1 - kEdgeOffset)) * ft / mid;
    }
    const Tuning t = scaled_tuning(t0, 1, k);
    L.fig("scale", k, 5);
    LogicRun r(in.params, t);
    if (lock_from_reset_checks(r, L, t)) L.check(r.pins().band == near, "band " + std::to_string(near) + " kept");
    return L.closing(r);
}

// R6: the oscillator 8 % fast or slow: the search finds the right band and the loop locks;
// then the VCO held 8 % off (the control has no say): lock is lost, the re-run's search
// fails, and in the failed state the monitor reads the 8 % error right and flags.
CaseResult off_8pct(const BenchInputs& in, const std::string& name, double k) {
    CaseLog L(name);
    const Tuning t = scaled_tuning(in.tuning, 1, k);
    LogicRun r(in.params, t);
    if (lock_from_reset_checks(r, L, t)) {
        const double t_hold = r.time();
        r.model().hold_frequency(k * target(in.params));
        r.run_until([](const PllModel& m) { return m.pins().cal_fail; }, t_hold + 150 * kUs);
        L.check(r.pins().cal_fail && !r.pins().lock, "held 8 % off: lock lost, then cal_fail");
        const auto m = r.next_reading(true, r.time() + 40 * kUs);
        L.monitor(m, "held");
        if (m) L.fig("mon_expected", 2048 * k, 2);
    }
    return L.closing(r);
}

// The monitor's threshold: the VCO held off by e after lock (e = +/-0.52 %, beyond the
// specification's 0.5 %, or +/-0.45 %, within it): lock is lost, the re-run's lock wait
// times out, and in the failed state the monitor reads 2048 (1 + e) within 0.1 % of the
// model. Beyond 0.5 % it must flag; at 0.45 % (9.2 counts, read 9 or 10) the flag is the
// rule's for the reading and is printed.
CaseResult monitor_threshold(const BenchInputs& in, const std::string& name, double e) {
    CaseLog L(name);
    LogicRun r(in.params, in.tuning);
    if (lock_from_reset_checks(r, L, in.tuning, false)) {
        r.run_to(r.time() + 2 * kUs);
        r.model().hold_frequency_error(e);
        r.run_until([](const PllModel& m) { return m.pins().cal_fail; }, r.time() + 150 * kUs);
        L.check(r.pins().cal_fail && !r.pins().lock, "held off: lock lost, then cal_fail");
        const auto m = r.next_reading(true, r.time() + 40 * kUs);
        L.monitor(m, "held");
        L.fig("mon_expected", 2048 * (1 + e), 2);
        if (m) {
            L.fig("flag", m->flag ? 1 : 0, 0);
            if (std::fabs(e) > 0.005) L.check(m->flag, "an error beyond 0.5 % is flagged");
        }
    }
    return L.closing(r);
}

// R8: the search passes but the loop can't lock. The failed state is checked: cal_fail,
// pump preset, detector held, band held, lock low, the search's pass kept in cal_done, and
// all of it still so 40 us later; lock never rose.
void cannot_lock_checks(LogicRun& r, CaseLog& L) {
    r.run_until([](const PllModel& m) { return m.pins().cal_fail; }, r.t_reset() + 150 * kUs);
    const auto lock_rises = r.rises(&LogicPins::lock);
    L.fig("lock_rises", lock_rises.size(), 0);
    L.fig("lock_high_us", r.high_time(&LogicPins::lock, 0, r.time()) / kUs, 2);
    L.check(lock_rises.empty(), "lock never rises on a loop that can't lock");
    L.check(r.pins().cal_fail, "cal_fail after the lock time-out");
    if (!r.pins().cal_fail) return;
    const double t_fail = r.time();
    L.fig("cal_fail_us", (t_fail - r.t_reset()) / kUs, 2);
    // the band the loop was released with
    int released = -1;
    for (const auto& c : r.changes())
        if (c.pins.pfd_en) released = c.pins.band;
    const LogicPins p = r.pins();
    L.check(p.en && p.preset && !p.pfd_en && !p.lock && p.band == released,
            "failed state: pump preset, detector held, band held, lock low");
    const Status s = r.status();
    L.check(s.cal_fail && s.cal_done && s.state == kFailed, "STATUS: cal_fail, cal_done (the search passed), FAILED");
    const auto m = r.next_reading(false, t_fail + 40 * kUs);
    L.monitor(m, "failed");
    r.run_to(std::max(r.time(), t_fail + 40 * kUs));
    const LogicPins q = r.pins();
    L.check(q.cal_fail && q.preset && !q.pfd_en && !q.lock && q.band == released, "the failed state holds 40 us later");
    bool held = true;
    for (const auto& c : r.changes())
        if (c.t > t_fail) held = held && c.pins.cal_fail && c.pins.preset && c.pins.band == released && !c.pins.lock;
    L.check(held, "nothing leaves the failed state (cal_fail sticky, band held)");
}

CaseResult cal_cannot_succeed(const BenchInputs& in) {
    CaseLog L("cal_cannot_succeed");
    LogicRun r(dead_pump(in.params), in.tuning);
    cannot_lock_checks(r, L);
    return L.closing(r);
}

// The known limit (doc/failures.md, Logic): a loop that can't lock, 0.2 % off 7.5 GHz.
CaseResult cal_cannot_succeed_near(const BenchInputs& in) {
    CaseLog L("cal_cannot_succeed_near");
    const int b = nearest_band(in.tuning, target(in.params));
    const double k = 0.998 * target(in.params) / f0(in.tuning, b);
    L.fig("scale", k, 5);
    LogicRun r(dead_pump(in.params), scaled_tuning(in.tuning, 1, k));
    cannot_lock_checks(r, L);
    return L.closing(r);
}

// S2, R8: every band 5 % or more below 7.5 GHz at vd = 0: the search fails (cal_done low),
// band 0 held, and the monitor in the failed state reads about 7.125 GHz and flags.
CaseResult no_band_in_reach(const BenchInputs& in) {
    CaseLog L("no_band_in_reach");
    const double ft = target(in.params);
    const double k = 0.95 * ft / f0(in.tuning, 0);
    LogicRun r(in.params, scaled_tuning(in.tuning, 1, k));
    r.run_until([](const PllModel& m) { return m.pins().cal_fail; }, r.t_reset() + 100 * kUs);
    L.check(r.pins().cal_fail && !r.pins().lock && r.pins().preset && r.pins().band == 0,
            "cal_fail, lock low, pump preset, band 0 held");
    L.check(r.rises(&LogicPins::lock).empty(), "lock never rises");
    const Status s = r.status();
    L.check(s.cal_fail && !s.cal_done && s.state == kFailed, "STATUS: cal_fail, cal_done low (the search failed)");
    const auto m = r.next_reading(false, r.time() + 40 * kUs);
    L.monitor(m, "failed");
    if (m) {
        L.fig("mon_ghz", m->value * ft / 2048 / 1e9, 4);
        L.check(m->flag, "the monitor flags");
        L.check(std::fabs(m->value * ft / 2048 - 7.125e9) <= 7.125e9 * 0.001, "the monitor reads 7.125 GHz within 0.1 %");
    }
    return L.closing(r);
}

// R7: the reference stops while locked: the fb_mon-side watchdog clears lock and presets the
// pump at once; when the reference returns, ref_lost and lol are set, one re-run is counted
// and the loop locks again.
CaseResult ref_stopped(const BenchInputs& in) {
    CaseLog L("ref_stopped");
    LogicRun r(in.params, in.tuning);
    if (lock_from_reset_checks(r, L, in.tuning, false)) {
        r.run_to(r.time() + 2 * kUs);
        const double t_stop = r.time();
        r.model().stop_reference(t_stop);
        r.run_to(t_stop + 2 * kUs);
        const auto falls = r.falls(&LogicPins::lock);
        const bool fell = !falls.empty() && falls.back() >= t_stop;
        L.check(fell, "lock cleared with the reference stopped");
        if (fell) L.fig("lock_cleared_ns", (falls.back() - t_stop) * 1e9, 0);
        L.check(fell && falls.back() - t_stop <= 0.5 * kUs, "lock cleared within 0.5 us");
        L.check(!r.pins().lock && r.pins().preset, "lock low and the pump preset while the reference is away");
        r.model().resume_reference();
        r.run_to(r.time() + 1 * kUs);
        const Status s = r.status();
        L.check(s.ref_lost && s.lol && s.reruns == 1, "STATUS after: ref_lost, lol, one re-run");
        const double t_back = r.time();
        r.run_until(lock_or_fail, t_back + 60 * kUs);
        L.check(r.pins().lock, "locks again after the reference returns");
        if (r.pins().lock) L.fig("relock_us", (r.time() - t_back) / kUs, 2);
    }
    return L.closing(r);
}

// A reference stop of 2 us while locked (the watchdog clears lock; the calibration re-runs
// when the reference returns). Returns whether the loop then locks again within 60 us.
bool reference_glitch(LogicRun& r, double t_stop) {
    r.run_to(t_stop);
    r.model().stop_reference(r.time());
    r.run_to(r.time() + 2 * kUs);
    r.model().resume_reference();
    r.run_until(lock_or_fail, r.time() + 60 * kUs);
    return r.pins().lock;
}

// The re-run budget refills after a sustained lock (pll_logic_pkg: 2^16 clk_logic cycles,
// 524.288 us, in LOCKED): three reference stops of 2 us, 1 ms apart, each re-run locks again
// and cal_fail never rises; one re-run is counted after each stop, still so 0.99 of the span
// after the first re-lock and cleared 2 us after the span.
CaseResult rerun_refill_spaced(const BenchInputs& in) {
    CaseLog L("rerun_refill_spaced");
    constexpr double kSpan = 65536 * 8e-9;
    LogicRun r(in.params, in.tuning);
    if (lock_from_reset_checks(r, L, in.tuning, false)) {
        const double t0 = r.time() + 2 * kUs;
        for (int k = 1; k <= 3; ++k) {
            const std::string n = std::to_string(k);
            const double t_stop = t0 + (k - 1) * 1e-3;
            if (k > 1) {
                r.run_to(t_stop - 1 * kUs);
                const Status s = r.status();
                L.check(s.lock && s.reruns == 0, "before stop " + n + ": locked, the budget full (" +
                                                     std::to_string(s.reruns) + " re-runs)");
            }
            const bool relocked = reference_glitch(r, t_stop);
            L.check(relocked && !r.pins().cal_fail, "stop " + n + ": locks again, no cal_fail");
            if (!relocked) break;
            const double t_lock = r.time();
            L.fig("relock" + n + "_us", (t_lock - t_stop) / kUs, 2);
            const Status s = r.status();
            L.check(s.reruns == 1 && s.ref_lost && s.lol, "stop " + n + ": STATUS one re-run, ref_lost, lol");
            if (k == 1) {
                r.run_to(t_lock + 0.99 * kSpan);
                const Status a = r.status();
                L.check(a.lock && a.reruns == 1, "one re-run still counted 0.99 of the span after the re-lock");
                r.run_to(t_lock + kSpan + 2 * kUs);
                const Status b = r.status();
                L.check(b.lock && b.reruns == 0, "the budget full 2 us after the span");
            }
        }
        L.fig("cal_fail_rises", r.rises(&LogicPins::cal_fail).size(), 0);
        L.fig("lock_rises", r.rises(&LogicPins::lock).size(), 0);
        L.check(r.rises(&LogicPins::cal_fail).empty() && !r.pins().cal_fail, "cal_fail never rises");
    }
    return L.closing(r);
}

// Within the span the budget holds: three reference stops of 2 us, each 100 us after the
// loop locked again: the first two re-run and lock, the third ends in cal_fail with the pump
// preset, the detector held and lock low, still so 60 us later.
CaseResult rerun_budget_within_span(const BenchInputs& in) {
    CaseLog L("rerun_budget_within_span");
    LogicRun r(in.params, in.tuning);
    if (lock_from_reset_checks(r, L, in.tuning, false)) {
        for (int k = 1; k <= 3; ++k) {
            const std::string n = std::to_string(k);
            const bool relocked = reference_glitch(r, r.time() + 100 * kUs);
            if (k < 3) {
                L.check(relocked, "stop " + n + ": locks again");
                const Status s = r.status();
                L.check(s.reruns == k, "stop " + n + ": STATUS " + n + " re-run(s)");
                if (!relocked) break;
            } else {
                L.check(!relocked && r.pins().cal_fail, "stop 3 ends in cal_fail, with no third re-run");
                const double t_fail = r.time();
                const Status s = r.status();
                L.check(s.state == kFailed && s.reruns == 2, "STATUS: FAILED, two re-runs");
                r.run_to(t_fail + 60 * kUs);
                bool held = r.pins().cal_fail;
                for (const auto& c : r.changes())
                    if (c.t >= t_fail) held = held && c.pins.cal_fail && c.pins.preset && !c.pins.pfd_en && !c.pins.lock;
                L.check(held, "cal_fail, pump preset, detector held, lock low for 60 us");
            }
        }
    }
    return L.closing(r);
}

// R7: fb_mon stops while locked: lock cleared; the re-run's counts time out, the search fails
// (cal_fail); fb_lost and lol set; the monitor reports 0, no count, and flags.
CaseResult fb_stopped(const BenchInputs& in) {
    CaseLog L("fb_stopped");
    LogicRun r(in.params, in.tuning);
    if (lock_from_reset_checks(r, L, in.tuning, false)) {
        r.run_to(r.time() + 2 * kUs);
        const double t_stop = r.time();
        r.model().stop_feedback(t_stop);
        r.run_until([](const PllModel& m) { return !m.pins().lock; }, t_stop + 2 * kUs);
        L.check(!r.pins().lock, "lock cleared with fb stopped");
        if (!r.pins().lock) L.fig("lock_cleared_ns", (r.time() - t_stop) * 1e9, 0);
        L.check(!r.pins().lock && r.time() - t_stop <= 0.5 * kUs, "lock cleared within 0.5 us");
        r.run_until([](const PllModel& m) { return m.pins().cal_fail; }, t_stop + 200 * kUs);
        L.check(r.pins().cal_fail && !r.pins().lock, "cal_fail after the re-run's search");
        if (r.pins().cal_fail) L.fig("cal_fail_us", (r.time() - t_stop) / kUs, 1);
        const Status s = r.status();
        L.check(s.fb_lost && s.lol, "STATUS: fb_lost, lol");
        const auto m = r.next_reading(false, r.time() + 80 * kUs);
        L.check(m.has_value(), "a monitor report with fb stopped");
        if (m) {
            L.fig("mon_stopped", m->value, 0);
            L.check(m->valid && m->value == 0 && m->flag && m->no_count, "the monitor reports 0, no count, and flags");
            L.check(r.pins().mon_flag, "mon_flag pin high");
        }
    }
    return L.closing(r);
}

// A lasting loss of lock after lock re-runs the calibration at most twice per enable; the
// third loss ends in cal_fail, which stays. The loss: the VCO held 5 % fast until the logic
// clears lock, then given back to the loop.
CaseResult loss_of_lock_recal(const BenchInputs& in) {
    CaseLog L("loss_of_lock_recal");
    LogicRun r(in.params, in.tuning);
    if (lock_from_reset_checks(r, L, in.tuning, false)) {
        const double ft = target(in.params);
        for (int loss = 1; loss <= 3; ++loss) {
            r.run_to(r.time() + 5 * kUs);
            const double t_hold = r.time();
            r.model().hold_frequency(1.05 * ft);
            r.run_until([](const PllModel& m) { return !m.pins().lock; }, t_hold + 5 * kUs);
            const bool cleared = !r.pins().lock;
            r.model().hold_frequency(0);
            L.check(cleared, "loss " + std::to_string(loss) + " clears lock");
            if (!cleared) break;
            if (loss < 3) {
                r.run_until(lock_or_fail, r.time() + 60 * kUs);
                L.check(r.pins().lock, "re-run " + std::to_string(loss) + " locks again");
                const Status s = r.status();
                L.check(s.reruns == loss && s.lol, "STATUS: " + std::to_string(loss) + " re-run(s), lol");
                if (!r.pins().lock) break;
            } else {
                r.run_until([](const PllModel& m) { return m.pins().cal_fail || m.pins().lock; }, r.time() + 60 * kUs);
                L.check(r.pins().cal_fail && !r.pins().lock, "the third loss ends in cal_fail, with no third re-run");
                const Status s = r.status();
                L.check(s.state == kFailed && s.reruns == 2, "STATUS: FAILED, two re-runs");
                const double t_fail = r.time();
                r.run_to(t_fail + 60 * kUs);
                bool sticky = true;
                for (const auto& c : r.changes())
                    if (c.t >= t_fail) sticky = sticky && c.pins.cal_fail && !c.pins.lock && c.pins.preset;
                L.check(sticky, "cal_fail sticky for 60 us, no search, lock low");
            }
        }
        L.fig("lock_rises", r.rises(&LogicPins::lock).size(), 0);
    }
    return L.closing(r);
}

// S3: a lasting 0.3 % error while locked (the VCO held 0.3 % slow: the control at the end of
// its range): lock clears by the running difference, the search runs again, lock does not
// rise again while the error lasts, and the calibration ends in cal_fail.
CaseResult slip_0p3pct(const BenchInputs& in) {
    CaseLog L("slip_0p3pct");
    LogicRun r(in.params, in.tuning);
    if (lock_from_reset_checks(r, L, in.tuning, false)) {
        r.run_to(r.time() + 2 * kUs);
        const double t_slip = r.time();
        r.model().hold_frequency_error(-0.003);
        r.run_until([](const PllModel& m) { return !m.pins().lock; }, t_slip + 30 * kUs);
        const bool cleared = !r.pins().lock;
        L.check(cleared, "lock cleared by a lasting 0.3 % error");
        if (cleared) {
            const double t_clear = r.time();
            L.fig("lock_cleared_us", (t_clear - t_slip) / kUs, 2);
            L.check(t_clear - t_slip <= 16 * kUs, "lock cleared within 16 us (two fb_mon cycles of slip at most 10.7 us)");
            const Status s = r.status();
            L.check(s.lol && s.slip_loss, "STATUS: lol, the loss from the running difference");
            r.run_until([](const PllModel& m) { return m.pins().cal_fail; }, t_clear + 150 * kUs);
            bool searched = false;
            for (const auto& c : r.changes())
                if (c.t > t_clear && c.pins.preset && !c.pins.pfd_en && !c.pins.cal_fail) searched = true;
            L.check(searched, "the search runs again");
            const auto rises = r.rises(&LogicPins::lock);
            int again = 0;
            for (double t : rises)
                if (t > t_clear) ++again;
            L.fig("lock_rises_after", again, 0);
            L.check(again == 0, "lock does not rise again while the error lasts");
            L.check(r.pins().cal_fail && !r.pins().lock, "cal_fail while the error lasts");
        }
    }
    return L.closing(r);
}

// Registers: every register's reset value; read-write fields; read-only fields ignore
// writes; recal self-clears (one calibration a write); STATUS follows the pins.
CaseResult registers(const BenchInputs& in) {
    CaseLog L("registers");
    LogicRun r(in.params, in.tuning);
    r.run_to(r.t_reset() + 3 * 8e-9);   // the port leaves reset on clk_logic's second edge
    // reset values, in address order; STATUS: BIAS_SETTLE (run's reset value 1 starts the
    // sequencer), band 4 (the first trial); SHORT before its first window ends
    // CTRL's trim value 1; TRIM: code 1
    const uint16_t reset_value[16] = {0x0081, 0x0300, 0, 0, 0, 0x0D60, 0, 0, 0x0001, 0, 0, 0, 0, 0, 0, 0};
    int wrong = 0;
    for (unsigned a = 0; a < 16; ++a) {
        const uint16_t v = r.read(a);
        if (v != reset_value[a]) {
            ++wrong;
            L.check(false, "register " + std::to_string(a) + " reads its reset value (" + std::to_string(v) + ")");
        }
    }
    L.fig("reset_values_wrong", wrong, 0);
    // lock, so that SEARCH, LOCKWIN, MON hold values
    r.run_until(lock_or_fail, r.t_reset() + 100 * kUs);
    L.check(r.pins().lock, "lock from reset");
    const Status s = r.status();
    L.check(s.lock == r.pins().lock && s.band == r.pins().band && s.cal_fail == r.pins().cal_fail,
            "STATUS's lock, band and cal_fail are the pins'");
    r.next_reading(false, r.time() + 40 * kUs);
    // TIMING read-write, all 16 bits; restored
    for (uint16_t v : {uint16_t(0xA5C3), uint16_t(0x5A3C), uint16_t(0x0D60)}) {
        r.write(kTiming, v);
        L.check(r.read(kTiming) == v, "TIMING reads back " + std::to_string(v));
    }
    // read-only: in IDLE (run low) nothing moves; a snapshot, 0xFFFF written to every
    // read-only and unused address, the same snapshot
    r.write(kCtrl, 0x0000);
    r.run_to(r.time() + 2 * kUs);
    L.check(!r.pins().en && r.status().state == kIdle, "CTRL.run low: IDLE, en low");
    std::map<unsigned, uint16_t> before;
    for (unsigned a = 0; a < 16; ++a) before[a] = r.read(a);
    for (unsigned a = 0; a < 16; ++a)
        if (a != kCtrl && a != kTiming) r.write(a, 0xFFFF);
    int moved = 0;
    for (unsigned a = 0; a < 16; ++a) {
        const uint16_t v = r.read(a);
        if (v != before[a]) {
            ++moved;
            L.check(false, "register " + std::to_string(a) + " ignores a write (" + std::to_string(before[a]) + " -> " +
                               std::to_string(v) + ")");
        }
    }
    L.fig("read_only_moved", moved, 0);
    // CTRL read-write: run, manual, manual band, force preset, trim value and hold; recal and
    // [15:10] read 0
    for (uint16_t v : {uint16_t(0x003E), uint16_t(0x0014), uint16_t(0x002A), uint16_t(0x0380), uint16_t(0x0100)}) {
        r.write(kCtrl, v);
        L.check(r.read(kCtrl) == v, "CTRL reads back " + std::to_string(v));
    }
    r.write(kCtrl, 0xFFC0);   // run low, recal, the trim fields and the unused bits set
    L.check(r.read(kCtrl) == 0x0380, "CTRL's recal and [15:10] read 0");
    // an enable, then recal: one calibration a write
    r.write(kCtrl, 0x0001);
    r.run_until(lock_or_fail, r.time() + 100 * kUs);
    L.check(r.pins().lock, "lock after an enable");
    const double t_recal = r.time();
    r.write(kCtrl, 0x0041);
    L.check(r.read(kCtrl) == 0x0001, "CTRL after recal reads run alone (recal self-clears)");
    r.run_until(lock_or_fail, r.time() + 100 * kUs);
    L.check(r.pins().lock, "lock after recal");
    r.run_to(r.time() + 30 * kUs);
    int presets = 0;
    for (double t : r.rises(&LogicPins::preset))
        if (t >= t_recal) ++presets;
    L.check(presets == 1, "recal runs one calibration (" + std::to_string(presets) + " presets)");
    const Status q = r.status();
    L.check(q.lock && q.reruns == 0 && !q.lol, "after recal: locked, no re-run, no lol");
    return L.closing(r);
}

// R5: CTRL.recal while locked: the reading is cleared, a new search, lock again, and the first
// window after it reads right without a flag; no re-run counted.
CaseResult recalibration(const BenchInputs& in) {
    CaseLog L("recalibration");
    LogicRun r(in.params, in.tuning);
    if (lock_from_reset_checks(r, L, in.tuning)) {
        r.run_to(r.time() + 5 * kUs);
        const double t_recal = r.time();
        r.write(kCtrl, 0x0041);
        r.read(kMonSt);   // the recal acts on the edge after the write; rdata shows it one later
        L.check(((r.read(kMonSt) >> 1) & 1u) == 0, "recal clears the monitor's reading");
        r.run_until(lock_or_fail, t_recal + 100 * kUs);
        bool searched = false;
        for (const auto& c : r.changes())
            if (c.t > t_recal && c.pins.preset && !c.pins.pfd_en) searched = true;
        L.check(searched, "a new search");
        L.check(r.pins().lock, "locks again");
        if (r.pins().lock) {
            L.fig("relock_us", (r.time() - t_recal) / kUs, 2);
            const auto m = r.next_reading(false, r.time() + 40 * kUs);
            L.monitor(m, "relock");
            const Status s = r.status();
            L.check(s.reruns == 0 && !s.lol, "no re-run counted, no lol");
        }
    }
    return L.closing(r);
}

// Manual mode: the band from CTRL, no preset and no search; lock, and the monitor at lock.
CaseResult manual_band(const BenchInputs& in) {
    CaseLog L("manual_band");
    const int b = nearest_band(in.tuning, target(in.params));
    LogicRun r(in.params, in.tuning);
    r.run_to(r.t_reset() + 3 * 8e-9);
    r.write(kCtrl, static_cast<uint16_t>(0x0003 | (b << 2)));
    r.run_until(lock_or_fail, r.t_reset() + 60 * kUs);
    L.check(r.pins().lock && r.pins().band == b, "locks on the manual band " + std::to_string(b));
    if (r.pins().lock) L.fig("lock_time_us", (r.time() - r.t_reset()) / kUs, 2);
    L.check(r.rises(&LogicPins::preset).empty() && !r.changes().front().pins.preset, "preset never high");
    bool other = false;
    for (const auto& c : r.changes())
        if (c.pins.pfd_en && c.pins.band != b) other = true;
    L.check(!other, "the loop released only on the manual band");
    if (r.pins().lock) {
        const auto m = r.next_reading(false, r.time() + 40 * kUs);
        L.monitor(m, "lock");
    }
    return L.closing(r);
}

// Pump-current trim (page "Pump-current trim"): the code out of the kept band's count r =
// SEARCH - 512 by the rule of pll_logic_pkg, which the model's TrimRule holds (r >= -1: 0;
// r >= -3: 1; r >= -6: 2; else 3).
int expected_trim(unsigned count) { return TrimRule{}.code(static_cast<int>(count) - 512); }

// The trim with the bench's Kv scaled by kv about vd = 0, and 7.5 GHz placed in the kept band's
// half-band window at `where`: -1 the low end (0.9 of half the step below the band's vd = 0
// frequency: the loop locks at negative vd, r about +5), 0 the centre, +1 the high end. The
// code at release is the rule's for the kept count (0 at the low end and the centre, 2 at the
// high end, where r is about -5 and the count may be off by one), the pins and TRIM agree
// (the model's pump takes the pins' code), and it holds through lock.
CaseResult trim_code(const BenchInputs& in, const std::string& name, double kv, int where) {
    CaseLog L(name);
    const double ft = target(in.params);
    const Tuning t1 = scaled_tuning(in.tuning, kv, 1);
    const int b = nearest_band(t1, ft);
    double k = ft / f0(t1, b);
    if (where < 0 && t1.band.count(b + 1)) k = ft / (f0(t1, b) - 0.45 * (f0(t1, b) - f0(t1, b + 1)));
    if (where > 0 && t1.band.count(b - 1)) k = ft / (f0(t1, b) + 0.45 * (f0(t1, b - 1) - f0(t1, b)));
    const Tuning t = scaled_tuning(t1, 1, k);
    L.fig("scale", k, 5);
    LogicRun r(in.params, t);
    if (lock_from_reset_checks(r, L, t, false)) {
        const unsigned count = r.read(kSearch) & 0xFFFu;
        const int code = r.pins().trim;
        const int want = expected_trim(count);
        L.fig("search_count", count, 0);
        L.fig("trim", code, 0);
        L.check(code == want, "the trim code " + std::to_string(code) + " is the rule's for count " +
                                  std::to_string(count) + " (" + std::to_string(want) + ")");
        L.check((r.read(kTrim) & 3u) == static_cast<unsigned>(code), "TRIM reads the pins' code");
        const bool side = where > 0 ? code == 2 : code == 0;
        L.check(side, std::string("the code at the window's ") +
                          (where < 0 ? "low end is 0" : where > 0 ? "high end is 2" : "centre is 0"));
        bool held = true;
        for (const auto& c : r.changes())
            if (c.pins.pfd_en && c.pins.trim != code) held = false;
        L.check(held, "the code is set before the release and held while the loop runs");
    }
    return L.closing(r);
}

// CTRL.trim_hold: the search's code is not taken; CTRL's trim value is, from the release on.
CaseResult trim_hold(const BenchInputs& in) {
    CaseLog L("trim_hold");
    LogicRun r(in.params, in.tuning);
    r.run_to(r.t_reset() + 3 * 8e-9);
    r.write(kCtrl, static_cast<uint16_t>(0x0001 | (2u << 7) | (1u << 9)));
    if (lock_from_reset_checks(r, L, in.tuning, false)) {
        L.check(r.pins().trim == 2 && (r.read(kTrim) & 3u) == 2, "trim code 2 from CTRL on the pins and in TRIM");
        const double t_release = r.rises(&LogicPins::pfd_en).front();
        bool before = true;
        for (const auto& c : r.changes())
            if (c.t >= r.t_reset() && c.t < t_release && c.pins.trim != 1) {
                before = false;
                L.fig("trim_before_release_us", (c.t - r.t_reset()) / kUs, 3);
            }
        L.check(before, "code 1 from the reset's release to the loop's");
    }
    return L.closing(r);
}

// The band settles before the release (design review E4): the table scaled so that 7.5 GHz
// sits between bands 3 and 4 as at ff_cold (band 3 at 7.606 GHz, band 4 at 7.444 GHz at
// vd = 0: 7.5 GHz 0.346 of the step above band 4). The search ends on code 3 (SEARCH[14:12]),
// the last code counted, and keeps its slower neighbour 4 (SEARCH[15]): 011 -> 100. The band
// must change to 4 at least 24 ns before pfd_en rises and hold through the release; the loop
// locks on band 4.
CaseResult release_after_band_change(const BenchInputs& in) {
    CaseLog L("release_after_band_change");
    const Tuning& t0 = in.tuning;
    const double ft = target(in.params);
    const double k = ft / (f0(t0, 4) + (7.5 - 7.444) / (7.606 - 7.444) * (f0(t0, 3) - f0(t0, 4)));
    const Tuning t = scaled_tuning(t0, 1, k);
    L.fig("scale", k, 5);
    LogicRun r(in.params, t);
    if (lock_from_reset_checks(r, L, t, false)) {
        const uint16_t sr = r.read(kSearch);
        const int c = (sr >> 12) & 7, nb = (sr >> 15) & 1;
        L.fig("binary_code", c, 0);
        L.fig("neighbour_kept", nb, 0);
        L.check(c == 3 && nb == 1 && r.pins().band == 4, "the search ends on code 3 and keeps 4");
        const auto rises = r.rises(&LogicPins::pfd_en);
        L.check(rises.size() == 1, "one release");
        if (!rises.empty()) {
            double t_change = -1;
            for (size_t i = 1; i < r.changes().size(); ++i) {
                const auto& a = r.changes()[i - 1];
                const auto& b = r.changes()[i];
                if (b.t <= rises.front() && b.pins.band != a.pins.band) t_change = b.t;
            }
            const int at_release = r.changes().back().pins.band;
            L.fig("band_before_release_ns", (rises.front() - t_change) * 1e9, 1);
            L.check(t_change >= 0 && rises.front() - t_change >= kReleaseSettle - 1e-12 && at_release == 4,
                    "band 4 set at least 24 ns before the release and held through it");
        }
    }
    return L.closing(r);
}

// The same in manual mode: the bias settle cut to one cycle (TIMING[7:0] = 1) and CTRL written
// with the manual band (the sample's nearest, 3, where the band stood at 4) as the sequencer
// starts from IDLE, so the bias settle ends on the edge that would set the band. The band must
// change at least 24 ns before pfd_en rises; preset never high; lock on the manual band.
CaseResult manual_short_settle(const BenchInputs& in) {
    CaseLog L("manual_short_settle");
    const int b = nearest_band(in.tuning, target(in.params));
    LogicRun r(in.params, in.tuning);
    r.run_to(r.t_reset() + 3 * 8e-9);
    r.write(kCtrl, 0x0000);                        // IDLE
    r.write(kTiming, 0x0D01);                      // bias settle 1 cycle, lock time-out 13
    const double t_start = r.time();
    r.write(kCtrl, static_cast<uint16_t>(0x0003 | (b << 2)));
    r.run_until(lock_or_fail, t_start + 60 * kUs);
    L.check(r.pins().lock && r.pins().band == b, "locks on the manual band " + std::to_string(b));
    bool preset = false;
    for (const auto& c : r.changes())
        if (c.t > t_start && c.pins.preset) preset = true;
    L.check(!preset, "preset never high in manual mode");
    const auto rises = r.rises(&LogicPins::pfd_en);
    L.check(!rises.empty(), "the detector is released");
    if (!rises.empty()) L.fig("release_after_start_ns", (rises.front() - t_start) * 1e9, 1);
    return L.closing(r);
}

// Lock from reset on one set of the spread.
CaseResult spread_lock(const BenchInputs& in, const SpreadSet& s) {
    CaseLog L("lock_spread_" + s.name);
    const LoopParams p = spread_params(in.params, s);
    const Tuning t = scaled_tuning(in.tuning, s.kv, s.f);
    LogicRun r(p, t);
    lock_from_reset_checks(r, L, t);
    return L.closing(r);
}

}  // namespace

std::vector<std::string> case_names(const BenchInputs& in) {
    std::vector<std::string> n = {"lock_from_reset"};
    n.push_back("band_edge_0_outer");
    for (int b = 0; b < 7; ++b) {
        n.push_back("band_edge_" + std::to_string(b) + "_" + std::to_string(b + 1) + "_near" + std::to_string(b));
        n.push_back("band_edge_" + std::to_string(b) + "_" + std::to_string(b + 1) + "_near" + std::to_string(b + 1));
    }
    n.push_back("band_edge_7_outer");
    for (const char* c : {"release_after_band_change", "manual_short_settle"}) n.push_back(c);
    for (const char* c : {"fast_8pct", "slow_8pct", "cal_cannot_succeed", "cal_cannot_succeed_near",
                          "no_band_in_reach", "ref_stopped", "fb_stopped", "loss_of_lock_recal", "slip_0p3pct",
                          "registers", "recalibration", "manual_band", "trim_hold"})
        n.push_back(c);
    for (const char* c : {"monitor_fast_0p52pct", "monitor_slow_0p52pct", "monitor_fast_0p45pct",
                          "monitor_slow_0p45pct"})
        n.push_back(c);
    for (const char* kv : {"0.85", "1.00", "1.15"})
        for (const char* w : {"low", "centre", "high"}) n.push_back(std::string("trim_kv") + kv + "_" + w);
    for (const char* c : {"rerun_refill_spaced", "rerun_budget_within_span"}) n.push_back(c);
    for (const auto& s : in.spread) n.push_back("lock_spread_" + s.name);
    return n;
}

CaseResult run_case(const BenchInputs& in, const std::string& name) {
    if (name == "lock_from_reset") return lock_from_reset(in);
    if (name == "band_edge_0_outer") return band_edge(in, name, -1, 0);
    if (name == "band_edge_7_outer") return band_edge(in, name, 7, 7);
    for (int b = 0; b < 7; ++b)
        for (int near : {b, b + 1})
            if (name == "band_edge_" + std::to_string(b) + "_" + std::to_string(b + 1) + "_near" + std::to_string(near))
                return band_edge(in, name, b, near);
    if (name == "fast_8pct") return off_8pct(in, name, 1.08);
    if (name == "slow_8pct") return off_8pct(in, name, 0.92);
    if (name == "cal_cannot_succeed") return cal_cannot_succeed(in);
    if (name == "cal_cannot_succeed_near") return cal_cannot_succeed_near(in);
    if (name == "no_band_in_reach") return no_band_in_reach(in);
    if (name == "release_after_band_change") return release_after_band_change(in);
    if (name == "manual_short_settle") return manual_short_settle(in);
    if (name == "ref_stopped") return ref_stopped(in);
    if (name == "fb_stopped") return fb_stopped(in);
    if (name == "loss_of_lock_recal") return loss_of_lock_recal(in);
    if (name == "slip_0p3pct") return slip_0p3pct(in);
    if (name == "rerun_refill_spaced") return rerun_refill_spaced(in);
    if (name == "rerun_budget_within_span") return rerun_budget_within_span(in);
    if (name == "registers") return registers(in);
    if (name == "recalibration") return recalibration(in);
    if (name == "manual_band") return manual_band(in);
    if (name == "trim_hold") return trim_hold(in);
    if (name == "monitor_fast_0p52pct") return monitor_threshold(in, name, 0.0052);
    if (name == "monitor_slow_0p52pct") return monitor_threshold(in, name, -0.0052);
    if (name == "monitor_fast_0p45pct") return monitor_threshold(in, name, 0.0045);
    if (name == "monitor_slow_0p45pct") return monitor_threshold(in, name, -0.0045);
    for (const char* kv : {"0.85", "1.00", "1.15"})
        for (int w : {-1, 0, 1}) {
            const std::string n = std::string("trim_kv") + kv + "_" + (w < 0 ? "low" : w > 0 ? "high" : "centre");
            if (name == n) return trim_code(in, name, std::stod(kv), w);
        }
    for (const auto& s : in.spread)
        if (name == "lock_spread_" + s.name) return spread_lock(in, s);
    throw MeasureError("no case named " + name);
}
