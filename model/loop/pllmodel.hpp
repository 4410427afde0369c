// pllmodel: the event-driven loop around the Verilated logic, drawn as the block diagram.
//
//   ref ─► Pfd ─► Pump ─► HalfFilter ─► Oscillator ─► FeedbackDivider /N ─► fb ─┐
//    │      ▲ up/dn    i     v2, vd = 2 v2   f(band, vd)                        │
//    │      └──────────────────────────────────────────────────────────────────┘
//    └─► /2 on ref's falling edge ─► clk_logic ─► LogicPort ◄─ fb_mon ◄─ /4 ◄─ fb
//                                                    └─► en, pfd_en, preset, band
//
// Events: ref's edges (at t_ref0 + k T/2), the detector's reset (t_b + t_ov), fb's rising
// edges (when the VCO's cycles reach the divider's count), a line reaching a compliance end
// (+/- vdmax/2 a line), a bench action. Between events every block holds its state; the
// filter and the VCO's phase follow their closed forms (filter.hpp, oscillator.hpp), so the
// run has no time step.
//
// Simplifications, each named in doc/pages/model.md: the logic's pins act on the blocks at
// once (no bias or oscillator start-up; the logic's bias-settle count covers it); edges reach
// the detector, the dividers and the logic with no delay; the first fb edge after reset is a
// whole count of N; the pump's current does not depend on the line voltage (the measured
// mismatch is taken at the lock vd); preset holds a line at vcmc through no resistance.
//
// The bench's API (the logic's self-checking bench drives the model through it):
//   PllModel m(params, tuning);         starts at t = 0 with the chip reset asserted
//   m.set_reset(false);                 rst_n (also the dividers' rstb), at the present time
//   m.run_until(t);                     run to time t (s)
//   m.run_until(pred, t_max);           run until pred(m) holds after an event; false at t_max
//   m.write_register(a, d);             addr/wdata/we for one clk_logic rising edge
//   m.read_register(a);                 addr, then rdata after the next clk_logic rising edge
//   m.pins();                           the logic's outputs (en, pfd_en, preset, band, lock,
//                                       cal_fail, mon_flag, rdata)
//   m.stop_reference(t); m.stop_feedback(t);   no ref edge / no fb edge at or after t
//   m.resume_reference(); m.resume_feedback(); from now on, ref on its old grid of edges
//   m.scale_tuning(1.08);               every band's frequency x 1.08 (1.2: no code in reach)
//   m.set_tuning(t);                    another tuning table (e.g. a band set of its own)
//   m.hold_frequency(f); m.hold_frequency(0);  the VCO fixed at f whatever the control
//                                       voltage, or released
//   m.hold_frequency_error(0.003);      the VCO fixed at N fref (1 + 0.003): a lasting error
//                                       that slips a cycle every 1/(0.003 fref) = 1.3 us
//   m.set_params(p);                    the blocks' parameters (the line voltages stay)
//   m.force_pins(p); m.release_pins();  the blocks follow p instead of the logic
//   state: time(), vd(), v1(), f_vco(), band(), up(), dn(), clk_logic(), fb_mon(),
//          ref_edges(), fb_edges() (rising edges' times), vco_cycles()
#pragma once
#include "loop/filter.hpp"
#include "loop/divider.hpp"
#include "loop/logic_port.hpp"
#include "loop/oscillator.hpp"
#include "loop/params.hpp"
#include "loop/pfd.hpp"
#include "loop/pump.hpp"

#include <functional>
#include <limits>
#include <optional>
#include <vector>

class PllModel {
public:
    PllModel(const LoopParams& params, const Tuning& tuning);

    // ---- bench actions (at the present time)
    void set_reset(bool asserted);
    void set_params(const LoopParams& p);
    void set_tuning(const Tuning& t) { osc_.set_tuning(t); }
    void scale_tuning(double k) { osc_.set_scale(k); }
    void hold_frequency(double f_hz) { osc_.hold_frequency(f_hz); }
    void hold_frequency_error(double e) { osc_.hold_frequency(params_.N * params_.fref * (1 + e)); }
    void stop_reference(double t) { ref_stop_ = t; }
    void stop_feedback(double t) { fb_stop_ = t; }
    void resume_reference();
    void resume_feedback() { fb_stop_ = kNever; }
    void force_pins(const LogicPins& p);
    void release_pins();
    void write_register(unsigned addr, uint16_t data);
    uint16_t read_register(unsigned addr);
    // Initial conditions (for a run from preset values): the free lines at v1, v2 (half
    // circuit, V from vcmc); ref's first rising edge at t; the next fb edge at t if the VCO
    // kept its present frequency.
    void set_lines(double v1, double v2) { filter_.set(v1, v2); }
    void set_reference_start(double t);
    void place_fb_edge(double t);

    // ---- running
    void run_until(double t);
    bool run_until(const std::function<bool(const PllModel&)>& pred, double t_max);

    // ---- state
    double time() const { return t_; }
    LogicPins pins() const { return logic_.pins(); }   // the logic's own outputs
    const LogicPins& applied() const { return pins_; }   // what the blocks follow
    double vd() const { return filter_.vd(); }
    double v1() const { return filter_.v1(); }
    int band() const { return pins_.band; }
    double f_vco() const { return pins_.en ? osc_.f(pins_.band, filter_.vd()) : 0; }
    bool up() const { return pfd_.up(); }
    bool dn() const { return pfd_.dn(); }
    bool clk_logic() const { return clk_div_.out(); }
    bool fb_mon() const { return mon_div_.out(); }
    double vco_cycles() const { return vco_cycles_; }
    const std::vector<double>& ref_edges() const { return ref_rise_; }
    const std::vector<double>& fb_edges() const { return fb_rise_; }
    const LoopParams& params() const { return params_; }
    const Oscillator& oscillator() const { return osc_; }

private:
    static constexpr double kNever = std::numeric_limits<double>::infinity();
    LoopParams params_;
    Pfd pfd_;
    Pump pump_;
    HalfFilter filter_;
    Oscillator osc_;
    FeedbackDivider fb_div_;
    ToggleDivider mon_div_{1};   // fb / 4
    ToggleDivider clk_div_{0};   // ref / 2 on ref's falling edge
    LogicPort logic_;
    std::optional<LogicPins> forced_;
    LogicPins pins_;
    bool rst_n_ = false;
    double t_ = 0;
    double ref_t0_ = 0;          // ref's rising edges at ref_t0_ + k T, falling half a period later
    long ref_next_ = 0;          // index of ref's next edge, in half periods (even: rising)
    double ref_stop_ = kNever, fb_stop_ = kNever;
    double vco_cycles_ = 0;
    std::vector<double> ref_rise_, fb_rise_;

    double next_ref_time() const;
    double ref_edge_time(long j) const;
    void step(double t_end);     // to the next event, or to t_end
    void on_ref_edge();
    void on_fb_edge();
    void apply_pins();
    void run_past_clk_rise();
};
