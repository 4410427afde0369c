// logic_run: the model as the logic bench drives it, and the watch (logic_run.hpp).
#include "logic_bench/logic_run.hpp"
#include "measure_error.hpp"

Status decode_status(uint16_t v) {
    Status s;
    s.lock = v & 1u;
    s.lol = (v >> 1) & 1u;
    s.cal_done = (v >> 2) & 1u;
    s.cal_fail = (v >> 3) & 1u;
    s.ref_lost = (v >> 4) & 1u;
    s.fb_lost = (v >> 5) & 1u;
    s.band = (v >> 6) & 7u;
    s.state = (v >> 9) & 15u;
    s.reruns = (v >> 13) & 3u;
    s.slip_loss = (v >> 15) & 1u;
    return s;
}

namespace {
bool same(const LogicPins& a, const LogicPins& b) {
    return a.en == b.en && a.pfd_en == b.pfd_en && a.preset == b.preset && a.band == b.band && a.lock == b.lock &&
           a.cal_fail == b.cal_fail && a.mon_flag == b.mon_flag && a.trim == b.trim;
}
}  // namespace

LogicRun::LogicRun(const LoopParams& p, const Tuning& t, double t_reset) : m_(p, t), t_reset_(t_reset) {
    if (!(t_reset > 0)) throw MeasureError("logic run: the reset must last > 0 s");
    observe();
    m_.run_until([this](const PllModel&) { observe(); return false; }, t_reset);
    m_.set_reset(false);
    observe();
}

void LogicRun::observe() {
    const LogicPins p = m_.pins();
    const double t = m_.time();
    if (changes_.empty() || !same(changes_.back().pins, p)) changes_.push_back({t, p});
    const bool both = p.lock && p.cal_fail;
    if (both && !both_) ++both_high_;
    both_ = both;
    flags_.add(t, p.lock, p.mon_flag);
    const bool clk = m_.clk_logic();
    if (clk && !clk_) clock_.add(t, m_.vco_cycles());
    clk_ = clk;
}

bool LogicRun::run_until(const std::function<bool(const PllModel&)>& cond, double t_max) {
    return m_.run_until([&](const PllModel& m) { observe(); return cond(m); }, t_max);
}

void LogicRun::run_to(double t) {
    run_until([](const PllModel&) { return false; }, t);
}

// A register access runs the model to the next clk_logic rising edge without the watch; the
// run is first taken, watched, past clk_logic's falling edge, so that the access's rising edge
// is the one the watch sees next (pins change only on clock edges, and the access spans none
// but that rising edge).
void LogicRun::to_clk_low() {
    run_until([](const PllModel& m) { return !m.clk_logic(); }, time() + 64 / m_.params().fref);
}

uint16_t LogicRun::read(unsigned addr) {
    to_clk_low();
    const uint16_t v = m_.read_register(addr);
    observe();
    return v;
}

void LogicRun::write(unsigned addr, uint16_t data) {
    to_clk_low();
    m_.write_register(addr, data);
    observe();
}

std::optional<MonitorReading> LogicRun::next_reading(bool changed, double t_max) {
    const uint16_t mon0 = read(kMon);
    for (;;) {
        if (time() >= t_max) return std::nullopt;
        bool seen;
        if (changed) {
            seen = read(kMon) != mon0;
        } else {
            seen = (read(kMonSt) >> 1) & 1u;
        }
        if (seen) break;
    }
    // the edge at which the new reading was registered into rdata
    const size_t k_seen = clock_.edges() - 1;
    MonitorReading r{};
    r.t_seen = time();
    r.lock_at_seen = pins().lock;
    const uint16_t st = read(kMonSt);
    r.value = read(kMon);   // still the same window's: the next takes 2048 cycles
    r.valid = (st >> 1) & 1u;
    r.flag = st & 1u;
    r.no_count = (st >> 2) & 1u;
    if (k_seen >= kHandoverEdges + kMonWindow) {
        const double cycles = clock_.window_cycles(k_seen, kMonWindow, kHandoverEdges);
        if (cycles > 0) r.error_pct = monitor_error_pct(r.value, cycles, m_.params().N);
    }
    return r;
}

std::vector<double> LogicRun::rises(bool LogicPins::*pin) const {
    std::vector<double> out;
    for (size_t i = 1; i < changes_.size(); ++i)
        if (changes_[i].pins.*pin && !(changes_[i - 1].pins.*pin)) out.push_back(changes_[i].t);
    return out;
}

std::vector<double> LogicRun::falls(bool LogicPins::*pin) const {
    std::vector<double> out;
    for (size_t i = 1; i < changes_.size(); ++i)
        if (!(changes_[i].pins.*pin) && changes_[i - 1].pins.*pin) out.push_back(changes_[i].t);
    return out;
}

double LogicRun::high_time(bool LogicPins::*pin, double t0, double t1) const {
    double total = 0;
    for (size_t i = 0; i < changes_.size(); ++i) {
        if (!(changes_[i].pins.*pin)) continue;
        const double a = std::max(changes_[i].t, t0);
        const double b = std::min(i + 1 < changes_.size() ? changes_[i + 1].t : time(), t1);
        if (b > a) total += b - a;
    }
    return total;
}
