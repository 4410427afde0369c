// model_cli: the subcommands of pllmodel.
#include "loop/model_cli.hpp"
#include "args.hpp"
#include "loop/agreement.hpp"
#include "loop/fast_start.hpp"
#include "loop/params.hpp"
#include "loop/response.hpp"
#include "loop/runs.hpp"
#include "measure_error.hpp"

#include <cmath>
#include <functional>
#include <iomanip>
#include <map>
#include <sstream>

namespace {

const double kPs = 1e12, kUs = 1e6, kMHz = 1e-6;

// Figures in the order computed; printed only when the whole command has succeeded.
class Report {
public:
    void add(const std::string& name, double value) {
        if (!std::isfinite(value)) throw MeasureError(name + " is not a finite number");
        lines_ << name << " = " << value << "\n";
    }
    std::string text() const { return lines_.str(); }
    Report() { lines_ << std::setprecision(12); }

private:
    std::ostringstream lines_;
};

// The two input files: PARAMS TUNING.
void inputs(Args& a, LoopParams& p, Tuning& t) {
    if (a.positional().size() != 2) throw MeasureError("needs two files: PARAMS TUNING");
    p = read_params(a.positional()[0]);
    t = read_tuning_curves(a.positional()[1]);
}

void add_point(Report& r, const std::string& name, const ResponsePoint& p) {
    r.add("vd_" + name + "_v", p.vd);
    r.add("kv_" + name + "_mhz_per_v", p.kv * kMHz);
    r.add("bw_" + name + "_mhz", p.fig.bw * kMHz);
    r.add("peaking_" + name + "_db", p.fig.peaking);
    r.add("pm_" + name + "_deg", p.fig.pm);
}

void cmd_response(Args& a, Report& r) {
    LoopParams p;
    Tuning t;
    inputs(a, p, t);
    const auto f = response_figures(p, t, a.number_or("--bw-min", 2.1e6), a.number_or("--bw-max", 3.9e6));
    r.add("bw_mhz", f.bw() * kMHz);
    r.add("peaking_db", f.peaking());
    r.add("bw_worst_point", f.bw_worst);
    r.add("peaking_worst_point", f.peaking_worst);
    r.add("lock_band", f.lock_band);
    add_point(r, "lock", f.lock);
    add_point(r, "lo", f.lo);
    add_point(r, "hi", f.hi);
    r.add("step_dn_mhz", f.step_dn * kMHz);
    r.add("step_up_mhz", f.step_up * kMHz);
    r.add("fz_mhz", f.lock.fig.fz * kMHz);
    r.add("fp3_mhz", f.lock.fig.fp3 * kMHz);
}

void cmd_lock(Args& a, Report& r) {
    LoopParams p;
    Tuning t;
    inputs(a, p, t);
    const auto run = lock_from_reset(p, t, a.number_or("--reset", 20e-9), a.number_or("--tmax", 200e-6));
    r.add("lock_time_us", run.lock_time * kUs);
    r.add("lock_band", run.band);
    r.add("lock_vd_v", run.vd);
}

// --band and --vd0, or the table's lock point: the band reaching N fref with the smallest
// |vd|, at that vd.
void start_point(Args& a, const LoopParams& p, const Tuning& t, StepSetup& s) {
    const double band = a.number_or("--band", -1);
    if (band < 0) {
        s.band = table_lock(t, p.N * p.fref, p.vdmax).band;
    } else {
        if (band != std::floor(band) || band > 7) throw MeasureError("--band must be a code 0..7");
        s.band = static_cast<int>(band);
    }
    s.vd0 = a.number_or("--vd0", std::nan(""));
    if (std::isnan(s.vd0)) s.vd0 = vd_at(t, s.band, p.N * p.fref, p.vdmax);
}

void cmd_step(Args& a, Report& r) {
    LoopParams p;
    Tuning t;
    inputs(a, p, t);
    StepSetup s;
    s.step = a.number("--step");
    s.step_is_lead = a.flag("--lead");
    s.t_stop = a.number_or("--tstop", 850e-9);
    s.preset_offset = a.number_or("--preset-offset", 0);
    const std::string dump = a.text("--dump");
    const long last = a.count_or("--last", 50);
    start_point(a, p, t, s);
    a.finish();
    const auto run = step_response(p, t, s);
    const auto fig = phase_figures(run.pairs, static_cast<size_t>(last));
    write_phase_dump(dump, run.pairs);
    r.add("phase_step_ps", fig.phase_step * kPs);
    r.add("lock_error_ps", fig.lock_error * kPs);
    r.add("final_error_ps", fig.final_error * kPs);
    r.add("pairs", static_cast<double>(fig.pairs));
    r.add("band", s.band);
    r.add("vd0_v", s.vd0);
    r.add("lead_ps", run.lead * kPs);
    r.add("preset_offset_v", s.preset_offset);
}

// The lines' and C1's preset offset that starts a step on the fast modes (fast_start.hpp),
// with Kv the lock band's slope at the start point.
void cmd_fast_start(Args& a, Report& r) {
    LoopParams p;
    Tuning t;
    inputs(a, p, t);
    StepSetup s;
    const double step = a.number("--step");
    start_point(a, p, t, s);
    a.finish();
    if (!(std::fabs(step) < 1e-9)) throw MeasureError("the step must lie within +/-1 ns");
    const double kv = t.curve(s.band).slope(s.vd0);
    const SlowMode m = slow_mode(p, kv);
    const double dv = m.preset_per_s * step;
    if (!(std::fabs(s.vd0 + 2 * dv) <= p.vdmax)) throw MeasureError("the preset offset takes vd outside +/-vdmax");
    r.add("preset_offset_v", dv);
    r.add("slow_pole_tau_us", -1 / m.pole * kUs);
    r.add("kv_mhz_per_v", kv * kMHz);
    r.add("f_offset_mhz", 2 * kv * dv * kMHz);
    r.add("band", s.band);
    r.add("vd0_v", s.vd0);
}

void cmd_agreement(Args& a, Report& r) {
    if (a.positional().size() != 2) throw MeasureError("needs two files: LOOP_DUMP MODEL_DUMP");
    const auto f = agreement(read_phase_dump(a.positional()[0]), read_phase_dump(a.positional()[1]));
    r.add("model_error_pct", f.error_pct);
    r.add("worst_diff_ps", f.worst_diff * kPs);
    r.add("worst_edge", static_cast<double>(f.worst_edge));
    r.add("step_ps", f.step * kPs);
    r.add("edges", static_cast<double>(f.edges));
}

const char* kUsage =
    "usage: pllmodel SUBCOMMAND ...\n"
    "  response  PARAMS TUNING [--bw-min 2.1e6] [--bw-max 3.9e6]\n"
    "  lock      PARAMS TUNING [--reset 20e-9] [--tmax 200e-6]\n"
    "  step      PARAMS TUNING --step S [--lead] [--band B] [--vd0 V] [--preset-offset DV] [--tstop 850e-9]\n"
    "            [--last 50] --dump FILE\n"
    "  fast-start PARAMS TUNING --step S [--band B] [--vd0 V]   (the preset offset DV for a fast-mode start)\n"
    "  agreement LOOP_DUMP MODEL_DUMP\n";

}  // namespace

int pllmodel_main(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    using Command = void (*)(Args&, Report&);
    static const std::map<std::string, Command> commands = {
        {"response", cmd_response}, {"lock", cmd_lock}, {"step", cmd_step}, {"fast-start", cmd_fast_start},
        {"agreement", cmd_agreement}};
    if (args.empty() || !commands.count(args[0])) {
        err << (args.empty() ? "pllmodel: no subcommand\n" : "pllmodel: unknown subcommand " + args[0] + "\n") << kUsage;
        return 2;
    }
    try {
        Report r;
        Args a({args.begin() + 1, args.end()}, {"--lead"});
        commands.at(args[0])(a, r);
        a.finish();
        out << r.text();
        return 0;
    } catch (const std::exception& e) {
        err << "pllmodel " << args[0] << ": " << e.what() << "\n";
        return 2;
    }
}
