// noise: the output phase noise of the locked loop by source, and the jitter estimate.
#include "loop/noise.hpp"
#include "measure_error.hpp"
#include "wrdata.hpp"

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace {

const double kPi = 3.14159265358979323846;

cplx jw(double f) { return cplx(0, 2 * kPi * f); }

}  // namespace

NoiseKind noise_kind(const std::string& name) {
    if (name == "vco") return NoiseKind::vco;
    if (name == "ref") return NoiseKind::ref;
    if (name == "div") return NoiseKind::div;
    if (name == "pump") return NoiseKind::pump;
    if (name == "res") return NoiseKind::res;
    if (name == "taps") return NoiseKind::taps;
    throw MeasureError("unknown noise source kind '" + name + "' (vco, ref, div, pump, res, taps)");
}

std::string kind_name(NoiseKind k) {
    switch (k) {
    case NoiseKind::vco: return "vco";
    case NoiseKind::ref: return "ref";
    case NoiseKind::div: return "div";
    case NoiseKind::pump: return "pump";
    case NoiseKind::res: return "res";
    case NoiseKind::taps: return "taps";
    }
    return "?";
}

double sphi_of_dbc(double l_dbc) { return 2 * std::pow(10.0, l_dbc / 10); }
double dbc_of_sphi(double s_phi) { return 10 * std::log10(s_phi / 2); }

void check_spectrum(const Spectrum& s, const std::string& what) {
    if (s.f.size() != s.psd.size()) throw MeasureError(what + ": frequency and density counts differ");
    if (s.f.size() < 2) throw MeasureError(what + ": a density needs at least two frequencies");
    for (size_t i = 0; i < s.f.size(); ++i) {
        if (!(std::isfinite(s.f[i]) && s.f[i] > 0)) throw MeasureError(what + ": frequency " + num(s.f[i]) + " is not > 0");
        if (i > 0 && !(s.f[i] > s.f[i - 1])) throw MeasureError(what + ": frequencies must rise (" + num(s.f[i]) + " Hz)");
        if (!(std::isfinite(s.psd[i]) && s.psd[i] > 0))
            throw MeasureError(what + ": density " + num(s.psd[i]) + " at " + num(s.f[i]) + " Hz is not > 0");
    }
}

double Spectrum::at(double freq) const {
    // a relative 1e-9 of slack at the ends: a grid written to 9 digits still covers them
    const double lo = f.front() * (1 - 1e-9), hi = f.back() * (1 + 1e-9);
    if (!(freq >= lo && freq <= hi))
        throw MeasureError("the density covers " + num(f.front()) + " to " + num(f.back()) + " Hz, not " + num(freq) + " Hz");
    if (freq <= f.front()) return psd.front();
    if (freq >= f.back()) return psd.back();
    const size_t i = static_cast<size_t>(std::upper_bound(f.begin(), f.end(), freq) - f.begin());   // f[i-1] <= freq < f[i]
    const double x = std::log(freq / f[i - 1]) / std::log(f[i] / f[i - 1]);
    return std::exp(std::log(psd[i - 1]) + x * std::log(psd[i] / psd[i - 1]));
}

Spectrum read_spectrum(const std::string& path) {
    const Table t = read_table(path);   // a header, then rows of numbers; blank and # lines skipped
    if (t.names != std::vector<std::string>{"f_hz", "psd"})
        throw MeasureError(path + ": the first line must be the header 'f_hz psd'");
    Spectrum s;
    s.f = t.cols[0];
    s.psd = t.cols[1];
    check_spectrum(s, path);
    return s;
}

double noise_transfer(const Loop& l, NoiseKind k, double f) {
    const cplx s = jw(f);
    const cplx one_plus_T = 1.0 + l.T(s);
    switch (k) {
    case NoiseKind::vco: return std::norm(1.0 / one_plus_T);
    case NoiseKind::ref:
    case NoiseKind::div: return std::norm(l.H(s));
    case NoiseKind::pump: return std::norm(2 * kPi / (l.diff * l.Icp) * l.H(s));
    case NoiseKind::res: return std::norm(2 * kPi * l.Kv / s / one_plus_T);
    case NoiseKind::taps: return std::norm(kTapsGain * 2 * kPi * l.Kv / s / one_plus_T);
    }
    throw MeasureError("unknown noise source kind");
}

double output_psd(const Loop& l, const NoiseSource& s, double f) { return s.psd.at(f) * noise_transfer(l, s.kind, f); }

double total_output_psd(const Loop& l, const std::vector<NoiseSource>& sources, double f) {
    double sum = 0;
    for (const auto& s : sources) sum += output_psd(l, s, f);
    return sum;
}

double JitterEstimate::jitter() const { return sigma / (2 * kPi * f0); }
double JitterEstimate::jitter_source(size_t k) const { return sigma_source.at(k) / (2 * kPi * f0); }

JitterEstimate jitter_estimate(const Loop& l, double fref, const std::vector<NoiseSource>& sources, double f1,
                               double f2) {
    if (!(f1 > 0 && f2 > f1)) throw MeasureError("the band must be 0 < f1 < f2 (f1 " + num(f1) + ", f2 " + num(f2) + " Hz)");
    if (sources.empty()) throw MeasureError("no noise source given");
    if (!(l.Icp > 0 && l.Kv > 0 && l.N > 0 && l.diff > 0 && l.lf.R > 0 && l.lf.C1 > 0 && l.lf.C2 > 0 && fref > 0))
        throw MeasureError("loop parameters must all be > 0");
    JitterEstimate e{};
    e.f0 = l.N * fref;
    double total = 0;
    for (size_t k = 0; k < sources.size(); ++k) {
        const NoiseSource& s = sources[k];
        check_spectrum(s.psd, kind_name(s.kind));
        if (!(s.psd.f.front() <= f1 * (1 + 1e-9) && s.psd.f.back() >= f2 * (1 - 1e-9)))
            throw MeasureError("the " + kind_name(s.kind) + " density covers " + num(s.psd.f.front()) + " to " +
                               num(s.psd.f.back()) + " Hz, not the band " + num(f1) + " to " + num(f2) + " Hz");
        const double var = integrate_log([&](double f) { return output_psd(l, s, f); }, f1, f2);
        e.sigma_source.push_back(std::sqrt(var));
        total += var;
    }
    e.sigma = std::sqrt(total);
    return e;
}
