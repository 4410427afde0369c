// runs: lock from reset through the logic, and the phase step from preset values.
#include "loop/runs.hpp"
#include "loop/pllmodel.hpp"
#include "measure_error.hpp"

#include <algorithm>
#include <cmath>

LockRun lock_from_reset(const LoopParams& p, const Tuning& t, double t_reset, double t_max) {
    if (!(t_reset > 0 && t_max > 0)) throw MeasureError("--reset and --tmax must be > 0");
    PllModel m(p, t);
    m.run_until(t_reset);
    m.set_reset(false);
    const bool ended = m.run_until([](const PllModel& x) { return x.pins().lock || x.pins().cal_fail; },
                                   t_reset + t_max);
    if (!ended)
        throw MeasureError("the lock pin did not rise within " + num(t_max * 1e6) + " us of reset (band " +
                           std::to_string(m.band()) + ", vd " + num(m.vd()) + " V at the end)");
    if (m.pins().cal_fail)
        throw MeasureError("cal_fail rose at " + num((m.time() - t_reset) * 1e6) + " us after reset (band " +
                           std::to_string(m.band()) + "): no lock");
    return {m.time() - t_reset, m.band(), m.vd()};
}

double vd_at(const Tuning& t, int band, double f, double vdmax) {
    const auto v = vd_crossings(t.curve(band), f, vdmax);
    if (v.empty()) throw MeasureError("band " + std::to_string(band) + " does not reach " + num(f) + " Hz within reach");
    return *std::min_element(v.begin(), v.end(), [](double a, double b) { return std::fabs(a) < std::fabs(b); });
}

namespace {

std::vector<PhasePair> run_from_preset(const LoopParams& p, const Tuning& t, const StepSetup& s, double lead,
                                       double t_stop) {
    PllModel m(p, t);
    m.set_reset(false);
    LogicPins pins;
    pins.en = true;
    pins.band = s.band;
    pins.trim = s.trim;
    m.force_pins(pins);   // detector held, no preset
    m.set_lines(s.vd0 / 2 + s.preset_offset, s.vd0 / 2 + s.preset_offset);
    m.set_reference_start(s.t_ref0);
    m.place_fb_edge(s.t_ref0 + lead);
    m.run_until(s.t_ref0 - 1e-9);
    pins.pfd_en = true;
    m.force_pins(pins);
    m.run_until(t_stop);
    return pair_edges(m.ref_edges(), m.fb_edges(), 0, t_stop);
}

}  // namespace

StepRun step_response(const LoopParams& p, const Tuning& t, const StepSetup& s) {
    check_params(p);
    if (!(std::fabs(s.step) < 1e-9)) throw MeasureError("the step must lie within +/-1 ns");
    if (!(std::fabs(s.vd0) <= p.vdmax)) throw MeasureError("vd0 lies outside +/-vdmax");
    if (!(std::fabs(s.vd0 + 2 * s.preset_offset) <= p.vdmax))
        throw MeasureError("vd0 with the preset offset lies outside +/-vdmax");
    if (!(s.t_stop > s.t_ref0 + 4 / p.fref)) throw MeasureError("the run must hold a few reference cycles");
    // to past the first pair's fb edge; the second ref edge's half period runs past the end
    const double t_first = s.t_ref0 + 1.25 / p.fref;
    auto first_error = [&](double lead) {
        const auto pairs = run_from_preset(p, t, s, lead, t_first);
        return pairs.front().e;
    };
    double lead = s.step;
    if (!s.step_is_lead) {
        // secant on e0(lead) = step; e0 is monotone in lead
        double a = s.step, ea = first_error(a) - s.step;
        double b = s.step - ea, eb = first_error(b) - s.step;
        for (int k = 0; k < 50 && std::fabs(eb) > 1e-17 && eb != ea; ++k) {
            const double c = b - eb * (b - a) / (eb - ea);
            a = b; ea = eb;
            b = c; eb = first_error(b) - s.step;
        }
        if (!(std::fabs(eb) <= 1e-15))
            throw MeasureError("could not place the first edge for a step of " + num(s.step * 1e12) + " ps");
        lead = b;
    }
    return {lead, run_from_preset(p, t, s, lead, s.t_stop)};
}
