// signals: test waveforms and in-process runs of the commands.
#include "signals.hpp"
#include "check.hpp"
#include "cli.hpp"

#include <cmath>
#include <fstream>
#include <iomanip>
#include <limits>
#include <random>
#include <sstream>

Waveform clock_wave(double T, double t0, double tr, double vlo, double vhi, double duty) {
    return [=](double t) {
        if (t < t0) return vlo;   // low before the first edge
        double u = std::fmod(t - t0, T);
        if (u < 0) u += T;
        const double th = duty * T;
        double frac;
        if (u < tr) frac = u / tr;
        else if (u < th) frac = 1;
        else if (u < th + tr) frac = 1 - (u - th) / tr;
        else frac = 0;
        return vlo + (vhi - vlo) * frac;
    };
}

void write_wrdata(const std::string& path, const std::vector<std::string>& names,
                  const std::vector<Waveform>& waves, const std::vector<double>& t) {
    std::ofstream out(path);
    out << " time";
    for (const auto& n : names) out << "                    " << n;
    out << "\n" << std::scientific << std::setprecision(15);
    for (double ti : t) {
        out << " " << ti;
        for (const auto& w : waves) out << "  " << w(ti);
        out << "\n";
    }
}

std::vector<double> uniform_times(double dt, double tend) {
    std::vector<double> t;
    const long n = std::lround(tend / dt);
    for (long i = 0; i <= n; ++i) t.push_back(static_cast<double>(i) * dt);
    return t;
}

std::vector<double> jittered_times(double dt, double tend, unsigned seed) {
    std::mt19937 rng(seed);
    std::uniform_real_distribution<double> step(0.5 * dt, 1.5 * dt);
    std::vector<double> t{0};
    while (t.back() < tend) t.push_back(t.back() + step(rng));
    return t;
}

void write_text(const std::string& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
}

int run_main(const MainFunction& main, const std::vector<std::string>& args, std::string& out,
             std::string& err) {
    std::ostringstream o, e;
    const int status = main(args, o, e);
    out = o.str();
    err = e.str();
    return status;
}

std::vector<double> figures(const std::string& out, const std::string& name) {
    std::vector<double> v;
    std::istringstream in(out);
    std::string line;
    const std::string key = name + " = ";
    while (std::getline(in, line))
        if (line.rfind(key, 0) == 0) v.push_back(std::stod(line.substr(key.size())));
    return v;
}

double figure(const std::string& out, const std::string& name) {
    const auto v = figures(out, name);
    return v.size() == 1 ? v[0] : std::numeric_limits<double>::quiet_NaN();
}

std::string work_path(const std::string& file) { return work_dir() + "/" + file; }
