// edge_noise: a chain of switching stages' timing noise as the phase density at fref.
#include "loop/edge_noise.hpp"
#include "measure_error.hpp"

#include <cmath>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>

namespace {

const double kPi = 3.14159265358979323846;
const int kIntegralPointsPerDecade = 1000;

double sinc(double x) { return std::fabs(x) < 1e-8 ? 1.0 : std::sin(x) / x; }

bool positive(double v) { return std::isfinite(v) && v > 0; }

double parse_field(const std::string& path, int lineno, const std::string& text) {
    char* end = nullptr;
    const double v = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0')
        throw MeasureError(path + ":" + std::to_string(lineno) + ": '" + text + "' is not a number");
    return v;
}

}  // namespace

void check_stage(const EdgeStage& s) {
    const std::string what = "stage " + s.name;
    if (!positive(s.i_edge)) throw MeasureError(what + ": the edge's current " + num(s.i_edge) + " A is not > 0");
    if (!positive(s.slew)) throw MeasureError(what + ": the slew " + num(s.slew) + " V/s is not > 0");
    if (!positive(s.swing)) throw MeasureError(what + ": the swing " + num(s.swing) + " V is not > 0");
    check_spectrum(s.s_i, what);
}

double edge_window(const EdgeStage& s) { return s.swing / (2 * s.slew); }
double edge_cap(const EdgeStage& s) { return s.i_edge / s.slew; }

double edge_voltage_psd(const EdgeStage& s, double f) {
    const double tw = edge_window(s);
    const double k = tw / edge_cap(s) * sinc(kPi * f * tw);
    return s.s_i.at(f) * k * k;
}

double edge_time_psd(const EdgeStage& s, double f) { return edge_voltage_psd(s, f) / (s.slew * s.slew); }

double edge_time_integral(const EdgeStage& s, double fa) {
    check_stage(s);
    const double fn = s.s_i.f.back();
    double sum = 0;
    if (fa < fn) {
        // trapezoid in ln f: S_t(f) f d ln f
        const int n = std::max(1, static_cast<int>(std::ceil(std::log10(fn / fa) * kIntegralPointsPerDecade)));
        const double h = std::log(fn / fa) / n;
        for (int i = 0; i <= n; ++i) {
            const double f = i == n ? fn : fa * std::exp(h * i);
            const double w = (i == 0 || i == n) ? 0.5 : 1.0;
            sum += w * edge_time_psd(s, f) * f;
        }
        sum *= h;
    }
    // above the grid: S_i flat at its last value, sinc^2 at its mean
    const double fo = std::max(fa, fn);
    sum += s.s_i.psd.back() / (s.i_edge * s.i_edge) / (2 * kPi * kPi * fo);
    return sum;
}

void check_chain(const EdgeChain& c) {
    if (!positive(c.fref)) throw MeasureError("fref must be > 0");
    if (c.stages.empty()) throw MeasureError("the chain has no stage");
    std::set<std::string> names;
    for (const auto& s : c.stages) {
        check_stage(s);
        if (!names.insert(s.name).second) throw MeasureError("stage " + s.name + " is given twice");
    }
}

double folded_floor(const EdgeChain& c) {
    check_chain(c);
    double above = 0;
    for (const auto& s : c.stages) above += edge_time_integral(s, c.fref / 2);
    return 2 / c.fref * above;
}

namespace {

double phase_psd_on(const EdgeChain& c, double floor, double f) {
    const double fe = std::min(f, c.fref / 2);
    double st = floor;
    for (const auto& s : c.stages) st += edge_time_psd(s, fe);
    const double w = 2 * kPi * c.fref;
    return w * w * st;
}

}  // namespace

double chain_phase_psd(const EdgeChain& c, double f) { return phase_psd_on(c, folded_floor(c), f); }

double stage_edge_jitter(const EdgeStage& s, double fa) { return std::sqrt(edge_time_integral(s, fa)); }

double chain_edge_jitter(const EdgeChain& c, double fa) {
    check_chain(c);
    double var = 0;
    for (const auto& s : c.stages) var += edge_time_integral(s, fa);
    return std::sqrt(var);
}

EdgeChain read_stage_table(const std::string& path, double fref) {
    std::ifstream in(path);
    if (!in) throw MeasureError("cannot read the stage table " + path);
    const auto slash = path.rfind('/');
    const std::string dir = slash == std::string::npos ? "" : path.substr(0, slash + 1);
    EdgeChain c{fref, {}};
    std::string line;
    bool header = false;
    int lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        std::istringstream w(line);
        std::vector<std::string> cols;
        for (std::string t; w >> t;) cols.push_back(t);
        if (cols.empty() || cols[0][0] == '#') continue;
        if (!header) {
            if (cols != std::vector<std::string>{"stage", "file", "i_a", "slew_v_per_s", "swing_v"})
                throw MeasureError(path + ": the first line must be the header 'stage file i_a slew_v_per_s swing_v'");
            header = true;
            continue;
        }
        if (cols.size() != 5)
            throw MeasureError(path + ":" + std::to_string(lineno) + ": a row is five columns: stage file i_a slew_v_per_s swing_v");
        const std::string file = cols[1][0] == '/' ? cols[1] : dir + cols[1];
        EdgeStage s{cols[0], read_spectrum(file), parse_field(path, lineno, cols[2]), parse_field(path, lineno, cols[3]),
                    parse_field(path, lineno, cols[4])};
        c.stages.push_back(s);
    }
    if (!header) throw MeasureError(path + ": empty (no header)");
    check_chain(c);
    return c;
}

void write_phase_psd(const EdgeChain& c, const std::string& path, double fa, double fb) {
    if (!(positive(fa) && fb > fa)) throw MeasureError("the file's band must be 0 < fa < fb");
    const double floor = folded_floor(c);
    std::ostringstream t;
    t << "f_hz psd\n" << std::setprecision(8);
    const int n = std::max(1, static_cast<int>(std::ceil(std::log10(fb / fa) * 20)));
    for (int i = 0; i <= n; ++i) {
        const double f = i == n ? fb : fa * std::pow(fb / fa, static_cast<double>(i) / n);
        t << f << " " << phase_psd_on(c, floor, f) << "\n";
    }
    std::ofstream out(path);
    if (!out) throw MeasureError("cannot write " + path);
    out << t.str();
    if (!out) throw MeasureError("cannot write " + path);
}
