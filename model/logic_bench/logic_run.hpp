// logic_run: one run of the loop model (PllModel, with the Verilated logic) as the logic
// bench drives it, and what the bench watches after every event of it.
//
// Every run starts with the chip reset asserted (rst_n low) and releases it at t_reset.
// After every event of the model (a reference or feedback edge, the detector's reset, a
// register access), the watch takes the logic's own pins and:
//   - records every change of en, pfd_en, preset, band, trim, lock, cal_fail, mon_flag with its time;
//   - counts the times lock and cal_fail are high together (never allowed);
//   - counts false flags: episodes of mon_flag high while lock is high (FlagCounter);
//   - records the VCO's cycle count at every clk_logic rising edge (ClockRecord), from which
//     the monitor's window is measured.
// Pins change only on the logic's clock edges (clk_logic, and fb_mon for the reference
// watchdog's lock and preset), which are events, so no change is missed.
//
// Registers (pll_regs.sv): read() and write() take one clk_logic cycle each.
//
// The monitor's window. The monitor counts over W = 2048 clk_logic cycles; its gate opens on
// a clk_logic edge, crosses into the fb_mon domain through two flops (both ends alike), and
// the count comes back through the handshake (a fb_mon edge, two synchroniser flops in
// clk_logic, the channel's register, the monitor's register and rdata's register). The bench
// takes the counted span as the W clk_logic cycles that end kHandoverEdges = 9 rising edges
// before the one at which the new reading is seen in rdata. The 9 is measured: a one-off run
// (not kept) held the VCO at 7.125 GHz and stepped it to 1.5 times that at 41 times, one
// clk_logic cycle apart, across a window's end; the span ending 9 edges before the reading
// is seen fits best: every reading within 0.6 of a count of it, as at a steady frequency (the
// count itself is within +/-1), where 8 and 10 edges leave some 1.0 and 0.7 off. At a
// steady frequency the span's place does not matter; near lock the VCO moves by far less
// than 0.01 % in an edge or two.
#pragma once
#include "logic_bench/bench_measure.hpp"
#include "loop/pllmodel.hpp"

#include <cstdint>
#include <functional>
#include <optional>
#include <vector>

// Register addresses (pll_regs.sv's table)
enum Reg : unsigned { kCtrl = 0, kStatus = 1, kShort = 2, kMon = 3, kMonSt = 4, kTiming = 5, kSearch = 6, kLockWin = 7, kTrim = 8 };
// Sequencer states (STATUS[12:9], pll_logic_pkg.sv)
enum SeqState : int { kIdle = 0, kBiasSettle = 1, kPreset = 2, kSearchSt = 3, kLockWait = 4, kLocked = 5, kFailed = 6 };

struct Status {
    bool lock, lol, cal_done, cal_fail, ref_lost, fb_lost, slip_loss;
    int band, state, reruns;
};
Status decode_status(uint16_t v);

struct PinChange {
    double t;
    LogicPins pins;
};

struct MonitorReading {
    unsigned value;       // MON
    bool valid, flag, no_count;   // MONST
    double t_seen;        // s: when the reading was first seen in rdata
    bool lock_at_seen;    // the lock pin then
    std::optional<double> error_pct;   // against the model's true mean, when the window is in the record
};

class LogicRun {
public:
    static constexpr unsigned kMonWindow = 2048;     // clk_logic cycles (freq_monitor's W)
    static constexpr size_t kHandoverEdges = 9;

    LogicRun(const LoopParams& p, const Tuning& t, double t_reset = 20e-9);

    PllModel& model() { return m_; }
    const PllModel& model() const { return m_; }
    double t_reset() const { return t_reset_; }
    double time() const { return m_.time(); }
    LogicPins pins() const { return m_.pins(); }

    // Runs until cond holds after an event (true), or to t_max (false).
    bool run_until(const std::function<bool(const PllModel&)>& cond, double t_max);
    void run_to(double t);
    uint16_t read(unsigned addr);
    void write(unsigned addr, uint16_t data);
    Status status() { return decode_status(read(kStatus)); }

    // Polls MON (or MONST) every clk_logic cycle until a new monitor reading is seen: MON
    // differs from its value now (changed = true), or MONST.valid rises (changed = false);
    // nothing when none comes by t_max.
    std::optional<MonitorReading> next_reading(bool changed, double t_max);

    // what the watch saw
    const std::vector<PinChange>& changes() const { return changes_; }
    std::vector<double> rises(bool LogicPins::*pin) const;   // times a pin rose
    std::vector<double> falls(bool LogicPins::*pin) const;
    double high_time(bool LogicPins::*pin, double t0, double t1) const;   // s the pin was high in [t0, t1]
    int lock_with_cal_fail() const { return both_high_; }
    int false_flags() const { return flags_.episodes(); }
    const ClockRecord& clock() const { return clock_; }

private:
    PllModel m_;
    double t_reset_;
    std::vector<PinChange> changes_;
    FlagCounter flags_;
    ClockRecord clock_;
    int both_high_ = 0;
    bool both_ = false;
    bool clk_ = false;
    void observe();
    void to_clk_low();
};
