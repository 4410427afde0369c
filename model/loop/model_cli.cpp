// model_cli: the subcommands of pllmodel.
#include "loop/model_cli.hpp"
#include "args.hpp"
#include "loop/agreement.hpp"
#include "loop/edge_noise.hpp"
#include "loop/fast_start.hpp"
#include "loop/noise.hpp"
#include "loop/params.hpp"
#include "loop/pump.hpp"
#include "loop/response.hpp"
#include "loop/runs.hpp"
#include "loop/trim.hpp"
#include "measure_error.hpp"

#include <cmath>
#include <fstream>
#include <functional>
#include <iomanip>
#include <map>
#include <sstream>
#include <tuple>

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

// The trim code at each point of the window and the loop there with it (trim.hpp): per point
// the residual count, the codes of the counts within one of it, and the bandwidth and
// peaking at the worst of those codes; then the least and most bandwidth and the largest
// peaking over every point and code.
void cmd_trim(Args& a, Report& r) {
    const bool rows = a.flag("--rows");
    LoopParams p;
    Tuning t;
    inputs(a, p, t);
    TrimRule rule;
    rule.r0 = static_cast<int>(a.number_or("--r0", rule.r0));
    rule.r1 = static_cast<int>(a.number_or("--r1", rule.r1));
    rule.r2 = static_cast<int>(a.number_or("--r2", rule.r2));
    const double bw_min = a.number_or("--bw-min", 2.1e6), bw_max = a.number_or("--bw-max", 3.9e6);
    const TrimFigures f = trim_figures(p, t, rule, bw_min, bw_max, static_cast<int>(a.number_or("--scan", 41)));
    r.add("lock_band", f.untrimmed.lock_band);
    for (const auto& [name, tp, un] : {std::tuple{"lo", &f.lo, &f.untrimmed.lo}, std::tuple{"lock", &f.lock, &f.untrimmed.lock},
                                       std::tuple{"hi", &f.hi, &f.untrimmed.hi}}) {
        const std::string n = name;
        r.add("vd_" + n + "_v", tp->vd);
        r.add("kv_" + n + "_mhz_per_v", tp->kv * kMHz);
        r.add("residual_" + n + "_counts", tp->residual);
        r.add("code_" + n, trim_codes(rule, tp->residual + 512).nearest);
        r.add("code_min_" + n, tp->code_min);
        r.add("code_max_" + n, tp->code_max);
        r.add("bw_untrimmed_" + n + "_mhz", un->fig.bw * kMHz);
        r.add("bw_" + n + "_mhz", tp->worst_bw.bw * kMHz);
        r.add("peaking_" + n + "_db", tp->worst_peaking.peaking);
    }
    r.add("bw_least_mhz", f.bw_min_seen * kMHz);
    r.add("bw_most_mhz", f.bw_max_seen * kMHz);
    r.add("bw_margin_mhz", std::min(f.bw_min_seen - bw_min, bw_max - f.bw_max_seen) * kMHz);
    // the one of the two nearer its limit (the row's figure: the worst of the three points,
    // every code within one count of each)
    r.add("bw_worst_mhz", (f.bw_min_seen - bw_min <= bw_max - f.bw_max_seen ? f.bw_min_seen : f.bw_max_seen) * kMHz);
    r.add("peaking_db", f.peaking_max);
    r.add("scan_bw_least_mhz", f.scan_bw_min * kMHz);
    r.add("scan_bw_least_vd_v", f.scan_vd_min);
    r.add("scan_bw_most_mhz", f.scan_bw_max * kMHz);
    r.add("scan_bw_most_vd_v", f.scan_vd_max);
    r.add("scan_bw_margin_mhz", std::min(f.scan_bw_min - bw_min, bw_max - f.scan_bw_max) * kMHz);
    r.add("scan_bw_worst_mhz",
          (f.scan_bw_min - bw_min <= bw_max - f.scan_bw_max ? f.scan_bw_min : f.scan_bw_max) * kMHz);
    r.add("scan_peaking_db", f.scan_peaking_max);
    if (rows)
        for (size_t k = 0; k < f.scan_rows.size(); ++k) {
            const auto& w = f.scan_rows[k];
            const std::string n = "scan" + std::to_string(k) + "_";
            r.add(n + "vd_v", w.vd);
            r.add(n + "kv_mhz_per_v", w.kv * kMHz);
            r.add(n + "residual_counts", w.residual);
            r.add(n + "code_min", w.code_min);
            r.add(n + "code_max", w.code_max);
            r.add(n + "bw_least_mhz", w.bw_min * kMHz);
            r.add(n + "bw_most_mhz", w.bw_max * kMHz);
        }
}

// The trim code for one kept band's count: the count n = 512 f_b(0) / f (trim.hpp) from the
// band's frequency at vd = 0 (--fb0, or TUNING: its lock band for f, that band's curve at
// vd = 0), the code of the count n rounds to, and the codes of the counts within one of n.
// The search counts with the lines preset at vd = 0, but a table's row preset there holds
// its lines some 25 mV above (the tank's charge on the floating lines): where vd = 0 lies
// outside the band's rows by at most 0.05 V, the curve is carried on at its end row's slope;
// further out, no code.
void cmd_trim_code(Args& a, Report& r) {
    const double f = a.number_or("--f", 7.5e9);
    double fb0 = a.number_or("--fb0", -1);
    if (a.positional().size() == 1 && fb0 < 0) {
        const Tuning t = read_tuning_curves(a.positional()[0]);
        const int band = table_lock(t, f, a.number_or("--vdmax", 0.7)).band;   // the control range
        const TuningCurve& c = t.curve(band);
        const double v0 = std::min(std::max(0.0, c.vd.front()), c.vd.back());
        if (std::fabs(v0) > 0.05)
            throw MeasureError("the lock band's rows lie " + num(v0) + " V from vd = 0, too far to read its count");
        fb0 = c.at(v0) + c.slope(v0) * (0 - v0);
        r.add("lock_band", band);
        r.add("fb0_hz", fb0);
    } else if (!a.positional().empty()) {
        throw MeasureError("trim-code takes --fb0 or one tuning table, not both");
    }
    TrimRule rule;
    rule.r0 = static_cast<int>(a.number_or("--r0", rule.r0));
    rule.r1 = static_cast<int>(a.number_or("--r1", rule.r1));
    rule.r2 = static_cast<int>(a.number_or("--r2", rule.r2));
    a.finish();
    if (!(fb0 > 0)) throw MeasureError("--fb0 (a frequency > 0) or a tuning table is needed");
    const TrimCodes c = trim_codes(rule, search_count(fb0, f));
    r.add("search_count", c.residual + 512);
    r.add("residual_counts", c.residual);
    r.add("trim_code", c.nearest);
    r.add("trim_code_min", c.min);
    r.add("trim_code_max", c.max);
}

// --trim K: the pump-current trim code the logic holds in a run from preset values (0-3;
// default 1, the code out of reset)
int trim_option(Args& a) {
    const double k = a.number_or("--trim", kTrimReset);
    if (!(k >= 0 && k <= 3 && k == std::floor(k))) throw MeasureError("--trim must be a code 0..3");
    return static_cast<int>(k);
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
    s.trim = trim_option(a);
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
    r.add("trim_code", s.trim);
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
    s.trim = trim_option(a);
    a.finish();
    if (!(std::fabs(step) < 1e-9)) throw MeasureError("the step must lie within +/-1 ns");
    const double kv = t.curve(s.band).slope(s.vd0);
    LoopParams q = p;   // the pump at the run's code
    q.Icp = p.Icp * trim_scale(s.trim);
    const SlowMode m = slow_mode(q, kv);
    const double dv = m.preset_per_s * step;
    if (!(std::fabs(s.vd0 + 2 * dv) <= p.vdmax)) throw MeasureError("the preset offset takes vd outside +/-vdmax");
    r.add("preset_offset_v", dv);
    r.add("slow_pole_tau_us", -1 / m.pole * kUs);
    r.add("kv_mhz_per_v", kv * kMHz);
    r.add("f_offset_mhz", 2 * kv * dv * kMHz);
    r.add("band", s.band);
    r.add("vd0_v", s.vd0);
    r.add("trim_code", s.trim);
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

// The jitter ESTIMATE at the table's lock point (the lock point and Kv of `response`), the
// pump at trim code --trim (default 1, `response`'s): each --source KIND:FILE (noise.hpp:
// a density file `f_hz psd`, KIND vco, ref, div, pump, res or taps, each kind once) shaped
// to the output phase and integrated over [--f1, --f2]. --require K1,K2,...: the command
// fails unless every kind listed is among the sources (an estimate with a source left out
// prints nothing). --pump-duty D scales a pump density taken
// in the pump's on state to the cycle's average (D = overlap / T_ref; default 1: the file
// is the average already). --dump FILE writes the output densities by source, 20 points a
// decade over [f1, f2]: a header `f_hz total KIND...`, rad^2/Hz one-sided.
void cmd_jitter(Args& a, Report& r) {
    LoopParams p;
    Tuning t;
    inputs(a, p, t);
    const double f1 = a.number_or("--f1", 1e4), f2 = a.number_or("--f2", 1e8);
    const double duty = a.number_or("--pump-duty", 1);
    const int trim = trim_option(a);
    const std::string dump = a.text_or("--dump", "");
    const auto specs = a.texts("--source");
    const std::string require = a.text_or("--require", "");
    a.finish();
    if (!(duty > 0 && duty <= 1)) throw MeasureError("--pump-duty must lie in (0, 1]");
    if (specs.empty()) throw MeasureError("needs at least one --source KIND:FILE");
    std::vector<NoiseSource> sources;
    for (const auto& spec : specs) {
        const auto colon = spec.find(':');
        if (colon == std::string::npos || colon + 1 >= spec.size())
            throw MeasureError("--source takes KIND:FILE, not '" + spec + "'");
        const NoiseKind k = noise_kind(spec.substr(0, colon));
        for (const auto& s : sources)
            if (s.kind == k) throw MeasureError("the " + kind_name(k) + " source is given twice");
        Spectrum d = read_spectrum(spec.substr(colon + 1));
        if (k == NoiseKind::pump)
            for (double& v : d.psd) v *= duty;
        sources.push_back({k, d});
    }
    if (!require.empty()) {
        std::istringstream list(require);
        std::string name;
        while (std::getline(list, name, ',')) {
            const NoiseKind k = noise_kind(name);
            bool given = false;
            for (const auto& s : sources) given = given || s.kind == k;
            if (!given) throw MeasureError("the " + kind_name(k) + " source is required and not given");
        }
    }
    // the loop at the lock point, as `response` finds it
    const ResponseFigures resp = response_figures(p, t, 2.1e6, 3.9e6);
    LoopParams q = p;
    q.Icp = p.Icp * trim_scale(trim);
    const Loop loop = loop_at(q, resp.lock.kv);
    const JitterEstimate e = jitter_estimate(loop, p.fref, sources, f1, f2);
    r.add("jitter_estimate_ps", e.jitter() * kPs);
    for (size_t k = 0; k < sources.size(); ++k)
        r.add("jitter_estimate_" + kind_name(sources[k].kind) + "_ps", e.jitter_source(k) * kPs);
    r.add("phase_estimate_mrad", e.sigma * 1e3);
    r.add("phase_noise_estimate_1mhz_dbc", dbc_of_sphi(total_output_psd(loop, sources, 1e6)));
    r.add("phase_noise_estimate_10mhz_dbc", dbc_of_sphi(total_output_psd(loop, sources, 1e7)));
    r.add("lock_band", resp.lock_band);
    r.add("vd_lock_v", resp.lock.vd);
    r.add("kv_lock_mhz_per_v", resp.lock.kv * kMHz);
    r.add("bw_lock_mhz", loop_figures(loop).bw * kMHz);
    r.add("trim_code", trim);
    r.add("pump_duty", duty);
    r.add("f1_hz", f1);
    r.add("f2_hz", f2);
    if (!dump.empty()) {
        std::ofstream out(dump);
        if (!out) throw MeasureError("cannot write " + dump);
        out << "f_hz total";
        for (const auto& s : sources) out << " " << kind_name(s.kind);
        out << "\n" << std::setprecision(8);
        const int n = std::max(1, static_cast<int>(std::ceil(std::log10(f2 / f1) * 20)));
        for (int i = 0; i <= n; ++i) {
            const double f = i == n ? f2 : f1 * std::pow(f2 / f1, static_cast<double>(i) / n);
            out << f << " " << total_output_psd(loop, sources, f);
            for (const auto& s : sources) out << " " << output_psd(loop, s, f);
            out << "\n";
        }
        if (!out) throw MeasureError("cannot write " + dump);
    }
}

// The timing noise of a chain of switching stages (edge_noise.hpp) from the stage table
// of benches/ref_noise.sp or benches/div_noise.sp: writes its phase density at fref
// (`pllmodel jitter`'s ref or div source, rad^2/Hz) to --out from --fa to --fb, and prints
// NAME_pn_estimate_1mhz_dbc and _10mhz_dbc (L at fref), NAME_pn_estimate_floor_dbc (the
// folded white floor), NAME_edge_jitter_estimate_fs (the output edge's rms timing noise
// above --fa) and, a stage at a time, its share, its load C = I / slew and its window. All
// ESTIMATES.
void cmd_edge_noise(Args& a, Report& r) {
    if (a.positional().size() != 1) throw MeasureError("needs one file: STAGES");
    const std::string table = a.positional()[0];
    const std::string name = a.text("--name");
    const std::string out = a.text("--out");
    const double fref = a.number("--fref");
    const double fa = a.number_or("--fa", 1e3), fb = a.number_or("--fb", 1e9);
    a.finish();
    if (name.empty() || name.find_first_not_of("abcdefghijklmnopqrstuvwxyz0123456789_") != std::string::npos)
        throw MeasureError("--name takes a lower-case word, not '" + name + "'");
    const EdgeChain c = read_stage_table(table, fref);
    const double kFs = 1e15, kFf = 1e15;
    const double w = 2 * 3.14159265358979323846 * fref;
    r.add(name + "_pn_estimate_1mhz_dbc", dbc_of_sphi(chain_phase_psd(c, 1e6)));
    r.add(name + "_pn_estimate_10mhz_dbc", dbc_of_sphi(chain_phase_psd(c, 1e7)));
    r.add(name + "_pn_estimate_floor_dbc", dbc_of_sphi(w * w * folded_floor(c)));
    r.add(name + "_edge_jitter_estimate_fs", chain_edge_jitter(c, fa) * kFs);
    for (const auto& s : c.stages) {
        r.add(name + "_" + s.name + "_edge_jitter_estimate_fs", stage_edge_jitter(s, fa) * kFs);
        r.add(name + "_" + s.name + "_cload_ff", edge_cap(s) * kFf);
        r.add(name + "_" + s.name + "_window_ps", edge_window(s) * kPs);
    }
    r.add(name + "_stages", static_cast<double>(c.stages.size()));
    r.add(name + "_fref_hz", fref);
    write_phase_psd(c, out, fa, fb);
}

const char* kUsage =
    "usage: pllmodel SUBCOMMAND ...\n"
    "  response  PARAMS TUNING [--bw-min 2.1e6] [--bw-max 3.9e6]\n"
    "  trim      PARAMS TUNING [--r0 -1] [--r1 -3] [--r2 -6] [--scan 41] [--rows]\n"
    "            [--bw-min 2.1e6] [--bw-max 3.9e6]\n"
    "  trim-code --fb0 F | TUNING [--vdmax 0.7] [--f 7.5e9] [--r0 -1] [--r1 -3] [--r2 -6]   (the code for a kept band's f(0))\n"
    "  lock      PARAMS TUNING [--reset 20e-9] [--tmax 200e-6]\n"
    "  step      PARAMS TUNING --step S [--lead] [--band B] [--vd0 V] [--preset-offset DV] [--trim K]\n"
    "            [--tstop 850e-9] [--last 50] --dump FILE\n"
    "  fast-start PARAMS TUNING --step S [--band B] [--vd0 V] [--trim K]   (the preset offset DV for a fast-mode start)\n"
    "  agreement LOOP_DUMP MODEL_DUMP\n"
    "  jitter    PARAMS TUNING --source KIND:FILE [--source ...] [--f1 1e4] [--f2 1e8] [--trim K]\n"
    "            [--pump-duty D] [--require K1,K2,...] [--dump FILE]\n"
    "            (the random jitter ESTIMATE; KIND vco ref div pump res taps)\n"
    "  edge-noise STAGES --name NAME --out FILE --fref HZ [--fa 1e3] [--fb 1e9]\n"
    "            (a chain of stages' phase noise ESTIMATE at fref, the ref or div source)\n";

}  // namespace

int pllmodel_main(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    using Command = void (*)(Args&, Report&);
    static const std::map<std::string, Command> commands = {
        {"response", cmd_response}, {"trim", cmd_trim}, {"trim-code", cmd_trim_code}, {"lock", cmd_lock}, {"step", cmd_step}, {"fast-start", cmd_fast_start},
        {"agreement", cmd_agreement}, {"jitter", cmd_jitter}, {"edge-noise", cmd_edge_noise}};
    if (args.empty() || !commands.count(args[0])) {
        err << (args.empty() ? "pllmodel: no subcommand\n" : "pllmodel: unknown subcommand " + args[0] + "\n") << kUsage;
        return 2;
    }
    try {
        Report r;
        Args a({args.begin() + 1, args.end()}, {"--lead", "--rows"}, {"--source"});
        commands.at(args[0])(a, r);
        a.finish();
        out << r.text();
        return 0;
    } catch (const std::exception& e) {
        err << "pllmodel " << args[0] << ": " << e.what() << "\n";
        return 2;
    }
}
