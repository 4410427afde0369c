// osc_noise: ngspice raw plots, the frozen points' noise by device, and S_phi by source.
#include "osc_noise.hpp"
#include "measure_error.hpp"
#include "wrdata.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstring>
#include <fstream>
#include <set>
#include <sstream>

namespace {

const double kPi = 3.14159265358979323846;

bool starts_with(const std::string& s, const std::string& p) { return s.compare(0, p.size(), p) == 0; }

// Linear interpolation of y against ln f (clamped at the ends: the grid covers the use).
double interp_ln(const std::vector<double>& f, const std::vector<double>& y, double at) {
    if (at <= f.front()) return y.front();
    if (at >= f.back()) return y.back();
    const size_t i = static_cast<size_t>(std::upper_bound(f.begin(), f.end(), at) - f.begin());
    const double a = std::log(at / f[i - 1]) / std::log(f[i] / f[i - 1]);
    return y[i - 1] + a * (y[i] - y[i - 1]);
}

}  // namespace

RawPlot read_raw(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw MeasureError(path + ": cannot open file");
    RawPlot p;
    p.path = path;
    std::string line;
    long nvar = -1, npt = -1;
    bool real = false, binary = false, values = false;
    while (std::getline(in, line)) {
        if (starts_with(line, "Flags:")) real = line.find("real") != std::string::npos;
        else if (starts_with(line, "No. Variables:")) nvar = std::atol(line.c_str() + 14);
        else if (starts_with(line, "No. Points:")) npt = std::atol(line.c_str() + 11);
        else if (starts_with(line, "Variables:")) {
            if (nvar <= 0) throw MeasureError(path + ": no variable count before the variables");
            for (long v = 0; v < nvar; ++v) {
                if (!std::getline(in, line)) throw MeasureError(path + ": the variable list ends early");
                std::istringstream s(line);
                long idx;
                std::string name;
                if (!(s >> idx >> name) || idx != v) throw MeasureError(path + ": garbled variable line '" + line + "'");
                p.names.push_back(name);
            }
        } else if (starts_with(line, "Binary:")) { binary = true; break; }
        else if (starts_with(line, "Values:")) { values = true; break; }
    }
    if (!binary && !values) throw MeasureError(path + ": no data section (not an ngspice raw file)");
    if (!real) throw MeasureError(path + ": not a real plot");
    if (npt <= 0 || p.names.size() != static_cast<size_t>(nvar)) throw MeasureError(path + ": no points or no variables");
    p.cols.assign(p.names.size(), std::vector<double>(static_cast<size_t>(npt)));
    if (binary) {
        std::vector<double> row(p.names.size());
        for (long k = 0; k < npt; ++k) {
            in.read(reinterpret_cast<char*>(row.data()), static_cast<std::streamsize>(row.size() * sizeof(double)));
            if (!in) throw MeasureError(path + ": the binary data end early");
            for (size_t v = 0; v < row.size(); ++v) p.cols[v][static_cast<size_t>(k)] = row[v];
        }
    } else {
        for (long k = 0; k < npt; ++k)
            for (size_t v = 0; v < p.names.size(); ++v) {
                std::string tok;
                if (v == 0) {
                    long idx;
                    if (!(in >> idx) || idx != k) throw MeasureError(path + ": garbled point index");
                }
                if (!(in >> tok)) throw MeasureError(path + ": the values end early");
                char* end = nullptr;
                const double x = std::strtod(tok.c_str(), &end);
                if (*end != '\0') throw MeasureError(path + ": not a number: '" + tok + "'");
                p.cols[v][static_cast<size_t>(k)] = x;
            }
    }
    for (const auto& c : p.cols)
        for (double x : c)
            if (!std::isfinite(x)) throw MeasureError(path + ": a value is not finite");
    return p;
}

std::string noise_group(const std::string& d) {
    // the device's instance path without ngspice's element letter (n. for OSDI, r. for R)
    const std::string dev = d.size() > 2 && d[1] == '.' ? d.substr(2) : d;
    auto in = [&](const char* p) { return starts_with(dev, p); };
    if (in("xosc.xcore.xm1.") || in("xosc.xcore.xm2.")) return "pair";
    if (in("xosc.xcore.")) return "tail";
    if (in("xbias.")) return "bias";
    if (in("xosc.xbank.xv")) return "varactor";
    if (in("xosc.xbank.xra") || in("xosc.xbank.xrb") || in("xosc.xbank.xca") || in("xosc.xbank.xcb")) return "bridge";
    if (in("xosc.xbank.")) return "bank";
    if (in("xosc.xcoil.")) return "coil";
    return "other";
}

bool noise_group_steered(const std::string& g) { return g == "tail" || g == "bias"; }

std::vector<FrozenPoint> read_frozen_points(const std::string& path) {
    const Table t = read_table(path);
    const auto& u = t.column("u");
    const auto& p = t.column("fz_outp");
    const auto& n = t.column("fz_outn");
    std::vector<FrozenPoint> pts;
    for (size_t i = 0; i < u.size(); ++i) {
        const double want = static_cast<double>(i) / static_cast<double>(u.size());
        if (std::fabs(u[i] - want) > 1e-6)
            throw MeasureError(path + ": point " + std::to_string(i) + " is not at u = i / M");
        pts.push_back({u[i], p[i] - n[i]});
    }
    if (pts.size() < 8) throw MeasureError(path + ": fewer than 8 frozen points");
    return pts;
}

PointNoise point_noise(const RawPlot& p) {
    if (p.names.empty() || p.names[0] != "frequency") throw MeasureError(p.path + ": the first vector is not frequency");
    PointNoise r;
    r.f = p.cols[0];
    for (size_t i = 1; i < r.f.size(); ++i)
        if (!(r.f[i] > r.f[i - 1] && r.f[0] > 0)) throw MeasureError(p.path + ": frequencies do not rise from above 0");
    const std::string pre = "onoise_";
    std::set<std::string> devices;
    for (const auto& n : p.names)
        if (starts_with(n, pre) && n != "onoise_spectrum") devices.insert(n.substr(pre.size()));
    // a device's total: no other name is it plus "_..."; the others are its mechanisms
    std::set<std::string> totals;
    for (const auto& d : devices) {
        bool mech = false;
        for (auto it = devices.begin(); it != devices.end() && !mech; ++it)
            mech = *it != d && starts_with(d, *it + "_");
        if (!mech) totals.insert(d);
    }
    const std::vector<double>* spectrum = nullptr;
    for (size_t c = 0; c < p.names.size(); ++c) {
        if (p.names[c] == "onoise_spectrum") { spectrum = &p.cols[c]; continue; }
        if (!starts_with(p.names[c], pre)) continue;
        const std::string d = p.names[c].substr(pre.size());
        if (totals.count(d)) {
            if (r.total.count(d)) throw MeasureError(p.path + ": device " + d + " twice");
            auto& v = r.total[d];
            for (double x : p.cols[c]) v.push_back(x * x);
            continue;
        }
        const bool flick = (d.size() > 8 && d.compare(d.size() - 8, 8, "_flicker") == 0) ||
                           (d.size() > 7 && d.compare(d.size() - 7, 7, "_1overf") == 0);
        if (!flick) continue;
        std::string owner;
        for (const auto& t : totals)
            if (starts_with(d, t + "_") && t.size() > owner.size()) owner = t;
        auto& v = r.flicker[owner];
        if (v.empty()) v.assign(r.f.size(), 0);
        for (size_t i = 0; i < v.size(); ++i) v[i] += p.cols[c][i] * p.cols[c][i];
    }
    if (!spectrum) throw MeasureError(p.path + ": no onoise_spectrum");
    if (r.total.empty()) throw MeasureError(p.path + ": no device's noise (was .noise run with a summary?)");
    for (size_t i = 0; i < r.f.size(); ++i) {
        double sum = 0;
        for (const auto& [d, v] : r.total) sum += v[i];
        const double s = (*spectrum)[i] * (*spectrum)[i];
        if (!(std::fabs(sum - s) <= 0.01 * s))
            throw MeasureError(p.path + ": the devices' noise does not sum to onoise_spectrum at " + num(r.f[i]) + " Hz");
    }
    return r;
}

double sphi_at(const std::vector<double>& f, const std::vector<double>& s, double at) {
    if (at < f.front() || at > f.back()) throw MeasureError("offset " + num(at) + " Hz outside the result's grid");
    std::vector<double> ls;
    for (double x : s) ls.push_back(std::log(x));
    return std::exp(interp_ln(f, ls, at));
}

OscPn osc_phase_noise(const Isf& isf, const std::vector<FrozenPoint>& pts, const std::vector<PointNoise>& noise,
                      const OscPnOptions& o) {
    const size_t M = pts.size();
    if (noise.size() != M) throw MeasureError("osc-pn: " + std::to_string(noise.size()) + " noise points for " +
                                              std::to_string(M) + " frozen points");
    if (static_cast<size_t>(2 * o.harmonics) >= M) throw MeasureError("osc-pn: too few points for the harmonics");
    for (const auto& n : noise) {
        if (n.f != noise[0].f) throw MeasureError("osc-pn: the points' frequencies differ");
        if (n.total.size() != noise[0].total.size()) throw MeasureError("osc-pn: the points' devices differ");
    }
    const auto& F = noise[0].f;
    if (F.front() > o.f1 || F.back() < o.harmonics * isf.f0)
        throw MeasureError("osc-pn: the .noise grid does not cover " + num(o.f1) + " Hz to the " +
                           std::to_string(o.harmonics) + "th harmonic");
    OscPn r;
    const int ndec = static_cast<int>(std::lround(std::log10(o.f2 / o.f1) * o.per_decade));
    for (int i = 0; i <= ndec; ++i) r.f.push_back(o.f1 * std::pow(10.0, static_cast<double>(i) / o.per_decade));
    r.total.assign(r.f.size(), 0);
    r.flicker_total.assign(r.f.size(), 0);
    std::vector<double> x(M), gam(M);
    for (size_t m = 0; m < M; ++m) {
        x[m] = 2 * kPi * (pts[m].u + 0.75);
        gam[m] = isf.at(std::fmod(x[m], 2 * kPi));
    }
    const double qm2 = isf.qmax * isf.qmax;
    // one source (a device's total or its flicker part): S_phi on the output grid
    auto sphi_of = [&](const std::vector<const std::vector<double>*>& dens, double sgn_steer) {
        // amplitude at point m and frequency fq
        auto amp = [&](size_t m, double fq) {
            std::vector<double> sq(F.size());
            for (size_t i = 0; i < F.size(); ++i) sq[i] = std::sqrt((*dens[m])[i]);
            const double s = sgn_steer != 0 ? (pts[m].vdiff >= 0 ? 1.0 : -1.0) : 1.0;
            return gam[m] * s * interp_ln(F, sq, fq);
        };
        double harm = 0;
        for (int n = 1; n <= o.harmonics; ++n) {
            std::complex<double> g = 0;
            for (size_t m = 0; m < M; ++m) g += amp(m, n * isf.f0) * std::polar(1.0, -n * x[m]);
            g /= static_cast<double>(M);
            harm += 2 * std::norm(g);
        }
        std::vector<double> out;
        for (double df : r.f) {
            double g0 = 0;
            for (size_t m = 0; m < M; ++m) g0 += amp(m, df);
            g0 /= static_cast<double>(M);
            const double w = 2 * kPi * df;
            out.push_back((g0 * g0 + harm) / (qm2 * w * w));
        }
        return out;
    };
    std::vector<double> tail_d(F.size(), 0), tail_fl(F.size(), 0);
    for (const auto& [dev, v0] : noise[0].total) {
        (void)v0;
        const std::string g = noise_group(dev);
        const bool steer = noise_group_steered(g);
        std::vector<const std::vector<double>*> dens;
        for (const auto& n : noise) {
            auto it = n.total.find(dev);
            if (it == n.total.end()) throw MeasureError("osc-pn: device " + dev + " missing at a point");
            dens.push_back(&it->second);
        }
        const auto s = sphi_of(dens, steer ? 1 : 0);
        r.device_1mhz[dev] = sphi_at(r.f, s, 1e6);
        auto& gs = r.group[g];
        if (gs.empty()) gs.assign(r.f.size(), 0);
        for (size_t i = 0; i < s.size(); ++i) { gs[i] += s[i]; r.total[i] += s[i]; }
        if (steer)
            for (size_t m = 0; m < M; ++m)
                for (size_t i = 0; i < F.size(); ++i) tail_d[i] += (*dens[m])[i] / static_cast<double>(M);
        if (!noise[0].flicker.count(dev)) continue;
        std::vector<const std::vector<double>*> fd;
        for (const auto& n : noise) {
            auto it = n.flicker.find(dev);
            if (it == n.flicker.end()) throw MeasureError("osc-pn: device " + dev + "'s flicker missing at a point");
            fd.push_back(&it->second);
        }
        const auto sf = sphi_of(fd, steer ? 1 : 0);
        auto& fs = r.flicker[g];
        if (fs.empty()) fs.assign(r.f.size(), 0);
        for (size_t i = 0; i < sf.size(); ++i) { fs[i] += sf[i]; r.flicker_total[i] += sf[i]; }
        if (steer)
            for (size_t m = 0; m < M; ++m)
                for (size_t i = 0; i < F.size(); ++i) tail_fl[i] += (*fd[m])[i] / static_cast<double>(M);
    }
    for (size_t i = 0; i < F.size(); ++i)
        if (F[i] <= o.f2) {
            r.f_tail.push_back(F[i]);
            r.tail_flicker.push_back(tail_fl[i]);
            r.tail_white.push_back(std::max(tail_d[i] - tail_fl[i], 0.0));
        }
    // the tail device's own Gamma_eff (alpha normalised to rms 1): dc at the lowest
    // frequency, rms over the harmonics at n f0
    std::string tail_dev;
    for (const auto& [dev, v] : noise[0].total)
        if (starts_with(dev, "n.xosc.xcore.xmt.")) tail_dev = dev;
    r.has_tail = !tail_dev.empty();
    if (r.has_tail) {
        auto a_at = [&](size_t m, double fq) {
            const auto& d = noise[m].total.at(tail_dev);
            std::vector<double> sq(F.size());
            for (size_t i = 0; i < F.size(); ++i) sq[i] = std::sqrt(d[i]);
            return (pts[m].vdiff >= 0 ? 1.0 : -1.0) * interp_ln(F, sq, fq);
        };
        double a2 = 0, g0 = 0;
        for (size_t m = 0; m < M; ++m) {
            const double a = a_at(m, F.front());
            a2 += a * a / static_cast<double>(M);
            g0 += gam[m] * a / static_cast<double>(M);
        }
        r.tail_gamma_eff_dc = a2 > 0 ? std::fabs(g0) / std::sqrt(a2) : 0;
        double h2 = 0, ah = 0;
        for (size_t m = 0; m < M; ++m) {
            const double a = a_at(m, isf.f0);
            ah += a * a / static_cast<double>(M);
            h2 += std::pow(gam[m] * a, 2) / static_cast<double>(M);
        }
        r.tail_gamma_eff_rms = ah > 0 ? std::sqrt(h2 / ah) : 0;
    }
    for (double s : r.total)
        if (!(s > 0)) throw MeasureError("osc-pn: the phase noise is not positive at some offset");
    return r;
}
