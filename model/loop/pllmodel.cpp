// pllmodel: the event loop that joins the blocks.
#include "loop/pllmodel.hpp"
#include "measure_error.hpp"

#include <algorithm>
#include <cmath>

PllModel::PllModel(const LoopParams& params, const Tuning& tuning)
    : params_(params),
      pfd_(params.overlap),
      pump_{params.Icp, params.mismatch},
      filter_(params.R, params.C1, params.C2h, params.vdmax / 2),
      osc_(tuning),
      fb_div_{params.N} {
    check_params(params);
    logic_.rst_n(false, 0);
    apply_pins();
}

// ---- bench actions

void PllModel::set_reset(bool asserted) {
    rst_n_ = !asserted;
    if (asserted) {   // rstb holds every divider: fb, fb_mon and clk_logic low
        fb_div_.count = 0;
        mon_div_.reset();
        clk_div_.reset();
        logic_.fb_mon(false, t_);
        logic_.clk_logic(false, t_);
    }
    logic_.rst_n(rst_n_, t_);
    apply_pins();
}

void PllModel::set_params(const LoopParams& p) {
    check_params(p);
    const double v1 = filter_.v1(), v2 = filter_.v2();
    const auto hold = filter_.hold();
    params_ = p;
    pfd_.set_overlap(p.overlap);
    pump_ = Pump{p.Icp, p.mismatch};
    filter_ = HalfFilter(p.R, p.C1, p.C2h, p.vdmax / 2);
    filter_.set(v1, std::min(std::max(v2, -p.vdmax / 2), p.vdmax / 2));
    if (hold == HalfFilter::Hold::preset) filter_.set_preset(true);
    fb_div_.N = p.N;
    apply_pins();
}

void PllModel::resume_reference() {
    ref_stop_ = kNever;
    while (ref_edge_time(ref_next_) < t_) ++ref_next_;   // edges missed while stopped stay missed
}

void PllModel::force_pins(const LogicPins& p) {
    forced_ = p;
    apply_pins();
}

void PllModel::release_pins() {
    forced_.reset();
    apply_pins();
}

void PllModel::write_register(unsigned addr, uint16_t data) {
    logic_.bus(addr, data, true, t_);
    apply_pins();
    run_past_clk_rise();
    logic_.bus(addr, 0, false, t_);
    apply_pins();
}

uint16_t PllModel::read_register(unsigned addr) {
    logic_.bus(addr, 0, false, t_);
    apply_pins();
    run_past_clk_rise();
    return logic_.pins().rdata;
}

void PllModel::set_reference_start(double t) {
    if (t < t_) throw MeasureError("the reference cannot start in the past");
    ref_t0_ = t;
    ref_next_ = 0;
}

void PllModel::place_fb_edge(double t) {
    const double f = f_vco();
    if (!(f > 0)) throw MeasureError("place_fb_edge: the oscillator is off");
    const double count = fb_div_.N - f * (t - t_);
    if (!(count >= 0 && count < fb_div_.N))
        throw MeasureError("place_fb_edge: the edge must fall within one fb period from now");
    fb_div_.count = count;
}

// ---- running

double PllModel::ref_edge_time(long j) const {
    return ref_t0_ + static_cast<double>(j) * 0.5 / params_.fref;
}

double PllModel::next_ref_time() const {
    const double t = ref_edge_time(ref_next_);
    return t < ref_stop_ ? t : kNever;
}

void PllModel::run_until(double t) {
    while (t_ < t) step(t);
}

bool PllModel::run_until(const std::function<bool(const PllModel&)>& pred, double t_max) {
    if (pred(*this)) return true;
    while (t_ < t_max) {
        step(t_max);
        if (pred(*this)) return true;
    }
    return false;
}

void PllModel::run_past_clk_rise() {
    const double t_max = t_ + 64 / params_.fref;   // 32 clk_logic cycles
    const unsigned rises = clk_div_.count / 2 + (clk_div_.count & 1u);
    const bool seen = run_until([&](const PllModel& m) {
        return m.clk_div_.count / 2 + (m.clk_div_.count & 1u) > rises;
    }, t_max);
    if (!seen) throw MeasureError("register access: no clk_logic rising edge (reference stopped or reset held)");
}

void PllModel::step(double t_end) {
    const double i = pump_.current(pfd_.up(), pfd_.dn(), pins_.en, pins_.trim);
    filter_.settle_hold(i);
    const double t_sched = std::min({next_ref_time(), pfd_.reset_time(), t_end,
                                     fb_stop_ > t_ ? fb_stop_ : kNever});
    double h = std::max(t_sched - t_, 0.0);
    enum class Event { scheduled, line_end, fb } event = Event::scheduled;

    const double h_end = filter_.time_to_end(i, h);
    if (h_end >= 0 && h_end < h) { h = h_end; event = Event::line_end; }

    const LineWave w = filter_.wave(i);
    const bool dividing = rst_n_ && t_ < fb_stop_;
    double cycles = 0;
    if (pins_.en) {
        if (dividing) {
            const double h_fb = osc_.time_to_cycles(pins_.band, w, h, fb_div_.remaining());
            if (h_fb >= 0 && h_fb <= h) { h = h_fb; event = Event::fb; }
        }
        cycles = (event == Event::fb) ? fb_div_.remaining() : osc_.cycles(pins_.band, w, h);
    }
    filter_.advance(i, h);
    t_ = (event == Event::scheduled) ? t_sched : t_ + h;
    vco_cycles_ += cycles;
    if (dividing) fb_div_.count += cycles;

    switch (event) {
        case Event::line_end:
            filter_.hold_at_end(filter_.v2() > 0 ? HalfFilter::Hold::high : HalfFilter::Hold::low);
            break;
        case Event::fb:
            on_fb_edge();
            break;
        case Event::scheduled:
            if (t_ >= pfd_.reset_time()) pfd_.reset_due();
            if (t_ >= next_ref_time()) on_ref_edge();
            break;
    }
}

void PllModel::on_ref_edge() {
    const bool rising = (ref_next_ % 2) == 0;
    ++ref_next_;
    if (rising) {
        ref_rise_.push_back(t_);
        pfd_.ref_edge(t_);
    } else if (rst_n_ && clk_div_.edge()) {
        logic_.clk_logic(clk_div_.out(), t_);
        apply_pins();
    }
}

void PllModel::on_fb_edge() {
    fb_div_.count = 0;
    fb_rise_.push_back(t_);
    pfd_.fb_edge(t_);
    if (mon_div_.edge()) {
        logic_.fb_mon(mon_div_.out(), t_);
        apply_pins();
    }
}

void PllModel::apply_pins() {
    pins_ = forced_ ? *forced_ : logic_.pins();
    if (pins_.pfd_en != pfd_.enabled()) pfd_.enable(pins_.pfd_en);
    filter_.set_preset(pins_.preset);
}
