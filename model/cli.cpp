// cli: subcommands of pllmeasure, and loopcalc.
#include "cli.hpp"
#include "args.hpp"
#include "crossings.hpp"
#include "isf.hpp"
#include "osc_noise.hpp"
#include "loop_response.hpp"
#include "loopcount.hpp"
#include "measure_error.hpp"
#include "overlap.hpp"
#include "phase.hpp"
#include "spur.hpp"
#include "tuning.hpp"
#include "wrdata.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <iomanip>
#include <map>
#include <sstream>

namespace {

// Figures in the order computed; printed only when the whole command has succeeded.
class Report {
public:
    void add(const std::string& name, double value) {
        if (!std::isfinite(value)) throw MeasureError(name + " is not a finite number");
        lines_.emplace_back(name, value);
    }
    void print(std::ostream& out) const {
        std::ostringstream s;
        s << std::setprecision(12);
        for (const auto& [name, value] : lines_) s << name << " = " << value << "\n";
        out << s.str();
    }

private:
    std::vector<std::pair<std::string, double>> lines_;
};

const double kPs = 1e12, kGHz = 1e-9, kMHz = 1e-6, kMV = 1e3;

Signal column_signal(Args& a, const Table& w, const std::string& col_opt) {
    return signal_of(w, a.text(col_opt), a.text_or("--minus", ""));
}

// The edges of one column between --from and --to.
std::vector<double> windowed_edges(Args& a, const Signal& s, double level, Edge edge) {
    const double hyst = a.number_or("--hyst", 0);
    const double from = a.number_or("--from", s.t.front());
    const double to = a.number_or("--to", s.t.back());
    if (!(to > from)) throw MeasureError("window is empty: --to must exceed --from");
    return within(crossings(s, level, edge, hyst), from, to);
}

void cmd_edges(Args& a, Report& r) {
    const Table w = read_wrdata(a.file());
    const Signal s = column_signal(a, w, "--col");
    const auto edges = windowed_edges(a, s, a.number("--level"), a.flag("--fall") ? Edge::falling : Edge::rising);
    if (edges.empty()) throw MeasureError("no crossings of the level");
    for (double t : edges) r.add("edge", t);
}

void cmd_freq(Args& a, Report& r) {
    const Table w = read_wrdata(a.file());
    const Signal s = column_signal(a, w, "--col");
    const auto edges = windowed_edges(a, s, a.number("--level"), Edge::rising);
    if (edges.size() < 2) throw MeasureError("fewer than two rising crossings: no whole period");
    const double cycles = static_cast<double>(edges.size() - 1);
    const double period = (edges.back() - edges.front()) / cycles;
    if (!(period > 0)) throw MeasureError("rising crossings coincide");
    r.add("freq_hz", 1 / period);
    r.add("freq_ghz", kGHz / period);
    r.add("period_ps", period * kPs);
    r.add("cycles", cycles);
}

void cmd_phase(Args& a, Report& r) {
    const Table w = read_wrdata(a.file());
    const double level = a.number("--level");
    const Signal ref = signal_of(w, a.text("--ref"));
    const Signal fb = signal_of(w, a.text("--fb"));
    const auto ref_edges = windowed_edges(a, ref, level, Edge::rising);
    const double hyst = a.number_or("--hyst", 0);
    const auto fb_edges = crossings(fb, level, Edge::rising, hyst);
    const auto pairs = pair_edges(ref_edges, fb_edges, w.cols[0].front(), w.cols[0].back());
    const auto fig = phase_figures(pairs, static_cast<size_t>(a.count_or("--last", 50)));
    const std::string dump = a.text_or("--dump", "");
    if (!dump.empty()) {
        std::ofstream d(dump);
        d << "t_ref_s e_ps\n" << std::setprecision(12);
        for (const auto& p : pairs) d << p.t_ref << " " << p.e * kPs << "\n";
        if (!d) throw MeasureError(dump + ": cannot write");
    }
    r.add("phase_step_ps", fig.phase_step * kPs);
    r.add("lock_error_ps", fig.lock_error * kPs);
    r.add("final_error_ps", fig.final_error * kPs);
    r.add("pairs", static_cast<double>(fig.pairs));
}

// The ISF options every command that reads kicks takes.
IsfOptions isf_options(Args& a) {
    IsfOptions o;
    o.ldiff = a.number("--ldiff");
    o.settle = a.number_or("--settle", o.settle);
    o.harmonics = static_cast<int>(a.count_or("--harmonics", o.harmonics));
    return o;
}

Isf read_isf(Args& a, const std::string& wave, const std::string& kicks) {
    const IsfOptions o = isf_options(a);
    return isf_from_kicks(read_isf_wave(wave), read_kicks(kicks), o);
}

void add_isf(const Isf& f, Report& r) {
    r.add("isf_rms", f.rms);
    r.add("isf_dc", f.dc);
    r.add("isf_kicks", static_cast<double>(f.kicks.size()));
    r.add("isf_fit_residual", f.residual);
    r.add("isf_f0_ghz", f.f0 * kGHz);
    r.add("isf_amp_v", f.amp);
    r.add("isf_ctank_ff", f.ctank * 1e15);
    r.add("isf_qmax_fc", f.qmax * 1e15);
    double dmax = 0;
    for (const auto& k : f.kicks) dmax = std::max(dmax, std::fabs(k.dphi));
    r.add("isf_dphi_max_mrad", dmax * 1e3);
}

// pllmeasure isf WAVE --kicks FILE --ldiff H [--settle S] [--harmonics N] [--dump FILE]
void cmd_isf(Args& a, Report& r) {
    const std::string wave = a.file();
    const Isf f = read_isf(a, wave, a.text("--kicks"));
    const std::string dump = a.text_or("--dump", "");
    add_isf(f, r);
    if (!dump.empty()) write_isf(dump, f);
}

double dbc(double sphi) { return 10 * std::log10(sphi / 2); }

// Writes `f_hz psd` rows (pllmodel jitter's source format), rad^2/Hz.
void write_psd(const std::string& path, const std::vector<double>& f, const std::vector<double>& s) {
    std::ofstream d(path);
    d << std::setprecision(9) << "f_hz psd\n";
    for (size_t i = 0; i < f.size(); ++i) d << f[i] << " " << s[i] << "\n";
    if (!d) throw MeasureError(path + ": cannot write");
}

// The frequency where a part first falls below the rest (a 1/f corner), scanning up: the
// crossing of ln(part / rest) interpolated in ln f; the grid's ends when it never crosses.
double corner(const std::vector<double>& f, const std::vector<double>& part, const std::vector<double>& rest) {
    double prev = 0;
    for (size_t i = 0; i < f.size(); ++i) {
        const double r = std::log(std::max(part[i], 1e-300) / std::max(rest[i], 1e-300));
        if (r < 0) {
            if (i == 0) return f[0];
            return f[i - 1] * std::pow(f[i] / f[i - 1], prev / (prev - r));
        }
        prev = r;
    }
    return f.back();
}

// pllmeasure osc-pn NOISEDIR --wave W --kicks K --points P --ldiff H --power-w P [--out DIR]
//   NOISEDIR/osc_noise_<m>.raw for the points of P (benches/osc_noise.sp); W, K and P from
//   the settled run (benches/osc_tune.sp with kicks). Writes DIR/vco.psd (the total) and
//   DIR/vco_<group>.psd, DIR/vco_flicker.psd when --out is given.
void cmd_osc_pn(Args& a, Report& r) {
    const std::string dir = a.file();
    const Isf isf = read_isf(a, a.text("--wave"), a.text("--kicks"));
    const auto pts = read_frozen_points(a.text("--points"));
    const double power = a.number("--power-w");
    if (!(power > 0)) throw MeasureError("--power-w must be > 0");
    const std::string out = a.text_or("--out", "");
    OscPnOptions o;
    std::vector<PointNoise> noise;
    for (size_t m = 0; m < pts.size(); ++m)
        noise.push_back(point_noise(read_raw(dir + "/osc_noise_" + std::to_string(m) + ".raw")));
    const OscPn pn = osc_phase_noise(isf, pts, noise, o);
    if (!pn.has_tail) throw MeasureError(dir + ": no tail device (xosc.xcore.xmt) among the points' devices");
    add_isf(isf, r);
    r.add("osc_pn_estimate_1mhz_dbc", dbc(sphi_at(pn.f, pn.total, 1e6)));
    r.add("osc_pn_estimate_10mhz_dbc", dbc(sphi_at(pn.f, pn.total, 1e7)));
    r.add("osc_pn_estimate_100khz_dbc", dbc(sphi_at(pn.f, pn.total, 1e5)));
    for (const auto& [g, s] : pn.group) r.add("osc_pn_estimate_1mhz_" + g + "_dbc", dbc(sphi_at(pn.f, s, 1e6)));
    for (const auto& [g, s] : pn.flicker)
        if (g == "tail" || g == "bias") {
            r.add("osc_pn_estimate_1mhz_" + g + "_flicker_dbc", dbc(sphi_at(pn.f, s, 1e6)));
            r.add("osc_pn_estimate_100khz_" + g + "_flicker_dbc", dbc(sphi_at(pn.f, s, 1e5)));
        }
    r.add("osc_pn_estimate_1mhz_flicker_dbc", dbc(sphi_at(pn.f, pn.flicker_total, 1e6)));
    std::vector<double> rest;
    for (size_t i = 0; i < pn.f.size(); ++i) rest.push_back(pn.total[i] - pn.flicker_total[i]);
    r.add("osc_pn_flicker_corner_estimate_hz", corner(pn.f, pn.flicker_total, rest));
    r.add("tail_flicker_corner_estimate_hz", corner(pn.f_tail, pn.tail_flicker, pn.tail_white));
    r.add("tail_gamma_eff_dc", pn.tail_gamma_eff_dc);
    r.add("tail_gamma_eff_rms", pn.tail_gamma_eff_rms);
    // FoM = -L(df) + 20 log10(f0 / df) - 10 log10(P / 1 mW), at df = 1 MHz
    const double l1 = dbc(sphi_at(pn.f, pn.total, 1e6));
    r.add("osc_core_power_mw", power * 1e3);
    r.add("osc_fom_estimate_dbc", -l1 + 20 * std::log10(isf.f0 / 1e6) - 10 * std::log10(power / 1e-3));
    if (!out.empty()) {
        write_psd(out + "/vco.psd", pn.f, pn.total);
        for (const auto& [g, s] : pn.group) write_psd(out + "/vco_" + g + ".psd", pn.f, s);
        write_psd(out + "/vco_flicker.psd", pn.f, pn.flicker_total);
        // each device's L at 1 MHz, largest first
        std::vector<std::pair<double, std::string>> dev;
        for (const auto& [d, s] : pn.device_1mhz) dev.emplace_back(s, d);
        std::sort(dev.rbegin(), dev.rend());
        std::ofstream d(out + "/vco_devices.txt");
        d << "device group l_1mhz_dbc\n" << std::setprecision(5);
        for (const auto& [s, n] : dev) d << n << " " << noise_group(n) << " " << (s > 0 ? dbc(s) : -400) << "\n";
        if (!d) throw MeasureError(out + "/vco_devices.txt: cannot write");
    }
}

void add_lock(const LockFigures& f, Report& r) {
    r.add("lock_band", f.lock_band);
    r.add("lock_vd", f.lock_vd);
    r.add("kv_mhz_per_v", f.kv * kMHz);
    r.add("kcm_band", f.kcm_band);
    r.add("kcm_mhz_per_v", f.kcm * kMHz);
    r.add("kcm_over_kv", f.kcm_over_kv);
}

void cmd_tuning(Args& a, Report& r) {
    const auto table = read_tuning(a.file());
    const bool allow_dead = a.flag("--allow-dead");
    const auto f = tuning_figures(table, a.number_or("--vdmax", 0.7), a.number_or("--target", 7.5e9), allow_dead);
    r.add("f_low_ghz", f.f_low * kGHz);
    r.add("f_high_ghz", f.f_high * kGHz);
    r.add("band_overlap_pct", f.band_overlap_pct);
    r.add("step_mhz", f.step * kMHz);
    r.add("span_mhz", f.span * kMHz);
    add_lock(f.lock, r);
    r.add("kv0_mhz_per_v", f.kv0 * kMHz);
    if (allow_dead) r.add("dead_points", f.dead_points);
}

void cmd_lock(Args& a, Report& r) {
    const auto table = read_tuning(a.file());
    add_lock(lock_point(table, a.number_or("--vdmax", 0.7), a.number_or("--target", 7.5e9)), r);
}

// The settled check: a point counted on settled lines (its frequency and the lines' mean vd
// over the same window) less what the table gives for its band at that vd.
void cmd_settled(Args& a, Report& r) {
    const auto table = read_tuning(a.file());
    const double b = a.number("--band");
    if (b != std::floor(b) || b < 0 || b > 7) throw MeasureError("--band " + num(b) + " is not a code 0..7");
    const double vd = a.number("--vd");
    const double f = a.number("--f");
    if (!(f > 0)) throw MeasureError("--f " + num(f) + " Hz: the settled point does not oscillate");
    const double ft = table_frequency(table, static_cast<int>(b), vd);
    r.add("settled_vd", vd);
    r.add("settled_f_ghz", f * kGHz);
    r.add("table_f_ghz", ft * kGHz);
    r.add("settled_error_mhz", (f - ft) * kMHz);
}

// A fresh tuning table against its kept copy (tuning.hpp, compare_tables).
void cmd_same_table(Args& a, Report& r) {
    const auto m = compare_tables(a.file(), a.text("--kept"));
    r.add("same_table_rows", m.rows);
    r.add("same_table_rows_missing", m.missing);
    r.add("same_table_df_mhz", m.df_max * kMHz);
    r.add("same_table_dvd_mv", m.dvd_max * kMV);
}

// Each band's reach, nearest vd = 0 first (reach_band, reach_vd a pair), then the bands
// that do not reach, by band, with their secant estimates (short_band, estimate_vd).
void cmd_reach(Args& a, Report& r) {
    const auto table = read_tuning(a.file());
    const auto f = band_reach(table, a.number_or("--vdmax", 0.7), a.number_or("--target", 7.5e9));
    for (const auto& b : f.reach) {
        r.add("reach_band", b.band);
        r.add("reach_vd", b.vd);
    }
    for (const auto& b : f.estimate) {
        r.add("short_band", b.band);
        r.add("estimate_vd", b.vd);
    }
}

void cmd_spur(Args& a, Report& r) {
    const Table w = read_wrdata(a.file());
    const auto& t = w.cols[0];
    const auto& p = w.column(a.text("--p"));
    const auto& n = w.column(a.text("--n"));
    const auto f = spur_figures(t, p, n, a.number("--kv"), a.number("--kcm"), a.number("--fref"),
                                a.number_or("--from", t.front()));
    r.add("ref_spur_dbc", f.dbc[0]);
    for (int k = 2; k <= kSpurHarmonics; ++k)
        r.add("spur_h" + std::to_string(k) + "_dbc", f.dbc[static_cast<size_t>(k - 1)]);
    r.add("spur_worst_dbc", f.worst_dbc);
    r.add("spur_worst_k", f.worst_k);
    r.add("vd_ripple_mv", f.vd_ripple * kMV);
    r.add("vc_ripple_mv", f.vc_ripple * kMV);
    r.add("periods", static_cast<double>(f.periods));
}

void cmd_overlap(Args& a, Report& r) {
    const Table w = read_wrdata(a.file());
    const auto f = overlap_figures(signal_of(w, a.text("--up")), signal_of(w, a.text("--dn")),
                                   a.number("--level"), a.number_or("--hyst", 0));
    r.add("overlap_ps", f.overlap * kPs);
    r.add("up_width_ps", f.up_width * kPs);
    r.add("dn_width_ps", f.dn_width * kPs);
    r.add("cycles", static_cast<double>(f.cycles));
}

// The bank's adjacent codes: overlap of their capacitance ranges over the control range
// (overlap.hpp), each code's range in fF and each pair's share.
void cmd_cap_overlap(Args& a, Report& r) {
    const auto table = read_cap_table(a.file());
    const auto f = cap_overlap_figures(table, a.number_or("--vdmax", 0.7));
    const double kFF = 1e15;
    r.add("band_overlap_pct", f.band_overlap_pct);
    r.add("worst_pair_low", f.worst_low);
    r.add("worst_pair_high", f.worst_high);
    for (size_t k = 0; k < f.range.size(); ++k) {
        const std::string c = "code" + std::to_string(k);
        r.add(c + "_c_min_ff", f.range[k].c_min * kFF);
        r.add(c + "_c_max_ff", f.range[k].c_max * kFF);
        r.add(c + "_span_ff", (f.range[k].c_max - f.range[k].c_min) * kFF);
    }
    for (size_t k = 0; k < f.pair_pct.size(); ++k)
        r.add("overlap_" + std::to_string(k) + "_" + std::to_string(k + 1) + "_pct", f.pair_pct[k]);
}

double windowed_mean(Args& a, const Signal& s) {
    return time_mean(s, a.number_or("--from", s.t.front()), a.number_or("--to", s.t.back()));
}

void cmd_power(Args& a, Report& r) {
    const Table w = read_wrdata(a.file());
    const Signal i = column_signal(a, w, "--col");
    const double vdd = a.number("--vdd");
    r.add("power_mw", -vdd * windowed_mean(a, i) * 1e3);   // sign kept: supply current is negative
}

void cmd_mean(Args& a, Report& r) {
    const Table w = read_wrdata(a.file());
    r.add("mean", windowed_mean(a, column_signal(a, w, "--col")));
}

// The logic's SHORT count read through the register port, from the loop's VCD.
void cmd_short(Args& a, Report& r) {
    const Vcd vcd = read_vcd(a.file());
    std::vector<std::string> bits;
    std::istringstream list(a.text("--bits"));
    for (std::string b; std::getline(list, b, ',');) bits.push_back(b);
    const auto s = short_counts(vcd, a.text("--clk"), a.text("--valid"), bits, a.number("--from"),
                                static_cast<int>(a.count_or("--expect", 8)));
    r.add("divider_count_error", s.worst_error);
    r.add("short_count_last", s.last);
    r.add("short_reads", static_cast<double>(s.reads));
    r.add("short_changes", static_cast<double>(s.changes));
}

// The first reference cycles on transistors: oscillator cycles per feedback cycle and the
// sign of each cycle's correction.
void cmd_tr10(Args& a, Report& r) {
    const Table w = read_wrdata(a.file());
    const double level = a.number("--level"), hyst = a.number_or("--hyst", 0);
    const auto ref = crossings(signal_of(w, a.text("--ref")), level, Edge::rising, hyst);
    const auto fb = crossings(signal_of(w, a.text("--fb")), level, Edge::rising, hyst);
    const auto tank = crossings(signal_of(w, a.text("--tank"), a.text("--tank-minus")), 0, Edge::rising,
                                a.number_or("--tank-hyst", 0.05));
    const Signal vd = signal_of(w, a.text("--vd"), a.text("--vd-minus"));
    const size_t cycles = static_cast<size_t>(a.count_or("--cycles", 10));
    const auto c = first_cycles(ref, fb, tank, vd, a.number("--from"), cycles,
                                static_cast<int>(a.count_or("--n", 30)), a.number("--kv"),
                                a.number_or("--guard", 0.2e-9), a.number_or("--settle", 0.5e-9),
                                a.number_or("--window", 0.8e-9), a.number_or("--min-error", 20e-12));
    r.add("tr10_count_error", c.count_error);
    r.add("tr10_correction_ok", c.correction_ok ? 1 : 0);
    r.add("tr10_cycles", static_cast<double>(cycles));
    r.add("tr10_first_error_ps", c.e.front() * kPs);
    r.add("tr10_least_correction_mv", c.least_correction * kMV);
}

const char* kUsage =
    "usage: pllmeasure SUBCOMMAND FILE [options]\n"
    "  edges   FILE --col C [--minus C2] --level V [--fall] [--hyst H] [--from T] [--to T]\n"
    "  freq    FILE --col C [--minus C2] --level V [--hyst H] [--from T] [--to T]\n"
    "  phase   FILE --ref C --fb C --level V [--hyst H] [--last N] [--dump F] [--from T] [--to T]\n"
    "  tuning  FILE [--vdmax 0.7] [--target 7.5e9] [--allow-dead]\n"
    "  lock    FILE [--vdmax 0.7] [--target 7.5e9]   (lock point, Kv, Kcm of the bands present)\n"
    "  reach   FILE [--vdmax 0.7] [--target 7.5e9]   (each band's reach, nearest first; the\n"
    "          secant estimates of the bands that fall short)\n"
    "  settled FILE --band B --vd V --f HZ   (a settled point's f less the table's at its vd)\n"
    "  same-table FILE --kept FILE   (a fresh tuning table against its kept copy, row by row)\n"
    "  spur    FILE --p C --n C --kv HZ_PER_V --kcm HZ_PER_V --fref HZ [--from T]\n"
    "  overlap FILE --up C --dn C --level V [--hyst H]\n"
    "  cap-overlap FILE [--vdmax 0.7]   (the bank's table: code vd c_f)\n"
    "  power   FILE --col I [--minus C2] --vdd V [--from T] [--to T]\n"
    "  mean    FILE --col C [--minus C2] [--from T] [--to T]\n"
    "  short   VCD --clk W --valid W --bits W,W,... --from T [--expect 8]\n"
    "  isf     WAVE --kicks FILE --ldiff H [--settle 1e-9] [--harmonics 6] [--dump F]\n"
    "          (the oscillator's ISF from charge kicks: osc_tune.sp's isf_wave.tsv, isf_kicks.tsv)\n"
    "  osc-pn  NOISEDIR --wave W --kicks K --points P --ldiff H --power-w P [--out DIR]\n"
    "          (the oscillator's phase noise, ESTIMATE: ISF and benches/osc_noise.sp's points)\n"
    "  tr10    FILE --ref C --fb C --level V --tank C --tank-minus C --vd C --vd-minus C --from T\n"
    "          --kv HZ_PER_V [--cycles 10] [--n 30] [--guard 0.2e-9] [--settle 0.5e-9]\n"
    "          [--window 0.8e-9] [--min-error 20e-12] [--hyst H] [--tank-hyst 0.05]\n";

// Runs body; prints the report, or the error alone. Returns the exit status.
int run(const std::string& prog, const std::function<void(Report&)>& body, std::ostream& out,
        std::ostream& err) {
    try {
        Report r;
        body(r);
        r.print(out);
        return 0;
    } catch (const std::exception& e) {
        err << prog << ": " << e.what() << "\n";
        return 2;
    }
}

}  // namespace

int pllmeasure_main(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    using Command = void (*)(Args&, Report&);
    static const std::map<std::string, Command> commands = {
        {"edges", cmd_edges}, {"freq", cmd_freq},   {"phase", cmd_phase}, {"tuning", cmd_tuning},
        {"lock", cmd_lock},   {"reach", cmd_reach}, {"spur", cmd_spur},   {"overlap", cmd_overlap},
        {"power", cmd_power}, {"mean", cmd_mean},   {"short", cmd_short}, {"tr10", cmd_tr10},
        {"cap-overlap", cmd_cap_overlap}, {"settled", cmd_settled}, {"isf", cmd_isf},
        {"osc-pn", cmd_osc_pn}, {"same-table", cmd_same_table}};
    if (args.empty() || !commands.count(args[0])) {
        err << (args.empty() ? "pllmeasure: no subcommand\n" : "pllmeasure: unknown subcommand " + args[0] + "\n")
            << kUsage;
        return 2;
    }
    const Command command = commands.at(args[0]);
    return run("pllmeasure " + args[0], [&](Report& r) {
        Args a({args.begin() + 1, args.end()}, {"--fall", "--allow-dead"});
        command(a, r);
        a.finish();
    }, out, err);
}

int loopcalc_main(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    return run("loopcalc", [&](Report& r) {
        Args a(args, {});
        if (!a.positional().empty()) throw MeasureError("unexpected argument " + a.positional()[0]);
        Loop loop{};
        loop.Icp = a.number("--icp");
        loop.lf.R = a.number("--r");
        loop.lf.C1 = a.number("--c1");
        loop.lf.C2 = a.number("--c2");
        loop.Kv = a.number("--kv");
        loop.N = a.number("--n");
        loop.diff = a.number_or("--diff", 2);
        a.finish();
        const auto f = loop_figures(loop);
        r.add("bw_mhz", f.bw * kMHz);
        r.add("peaking_db", f.peaking);
        r.add("fc_mhz", f.fc * kMHz);
        r.add("pm_deg", f.pm);
        r.add("fz_mhz", f.fz * kMHz);
        r.add("fp3_mhz", f.fp3 * kMHz);
    }, out, err);
}
