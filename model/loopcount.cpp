// loopcount: the logic's short count from a VCD, and the first reference cycles' counts
// and correction signs.
#include "loopcount.hpp"
#include "crossings.hpp"
#include "measure_error.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace {

// The VCD's tokens in order (its grammar is blank-separated throughout).
std::vector<std::string> tokens_of(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError(path + ": cannot open file");
    std::vector<std::string> toks;
    std::string tok;
    while (in >> tok) toks.push_back(tok);
    if (toks.empty()) throw MeasureError(path + ": empty file");
    return toks;
}

// "1", "10", "100" followed by s, ms, us, ns, ps or fs (in one token or two).
double timescale_of(const std::string& path, const std::string& text) {
    size_t i = 0;
    while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) ++i;
    const std::string digits = text.substr(0, i), unit = text.substr(i);
    static const std::map<std::string, double> units = {
        {"s", 1}, {"ms", 1e-3}, {"us", 1e-6}, {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}};
    if ((digits != "1" && digits != "10" && digits != "100") || !units.count(unit))
        throw MeasureError(path + ": timescale '" + text + "' is not a VCD timescale");
    return std::stod(digits) * units.at(unit);
}

}  // namespace

const std::vector<std::pair<double, int>>& Vcd::wire(const std::string& name) const {
    auto it = changes.find(name);
    if (it == changes.end()) {
        std::string have;
        for (const auto& [n, c] : changes) have += " " + n;
        throw MeasureError(path + ": no wire '" + name + "' (wires:" + have + ")");
    }
    return it->second;
}

int Vcd::before(const std::string& name, double t) const {
    int v = -1;
    for (const auto& [tc, vc] : wire(name)) {
        if (tc >= t) break;
        v = vc;
    }
    return v;
}

Vcd read_vcd(const std::string& path) {
    const auto toks = tokens_of(path);
    Vcd vcd;
    vcd.path = path;
    std::map<std::string, std::vector<std::string>> names_of;   // id -> wire names
    size_t i = 0;
    auto section_end = [&](size_t from) {   // index of the $end closing a section
        for (size_t j = from; j < toks.size(); ++j)
            if (toks[j] == "$end") return j;
        throw MeasureError(path + ": section " + toks[from - 1] + " has no $end");
    };
    // Header: declarations up to $enddefinitions.
    bool defined = false;
    while (i < toks.size() && !defined) {
        const std::string& t = toks[i];
        if (t == "$timescale") {
            const size_t e = section_end(i + 1);
            std::string text;
            for (size_t j = i + 1; j < e; ++j) text += toks[j];
            vcd.timescale = timescale_of(path, text);
            i = e + 1;
        } else if (t == "$var") {
            const size_t e = section_end(i + 1);
            if (e - i < 5) throw MeasureError(path + ": a $var line is short");
            if (toks[i + 2] != "1")
                throw MeasureError(path + ": wire " + toks[i + 4] + " has " + toks[i + 2] +
                                   " bits; only scalar wires are read");
            names_of[toks[i + 3]].push_back(toks[i + 4]);
            if (vcd.changes.count(toks[i + 4])) throw MeasureError(path + ": wire " + toks[i + 4] + " declared twice");
            vcd.changes[toks[i + 4]];
            i = e + 1;
        } else if (t == "$enddefinitions") {
            i = section_end(i + 1) + 1;
            defined = true;
        } else if (t.size() > 1 && t[0] == '$') {
            i = section_end(i + 1) + 1;   // $date, $version, $comment, $scope, $upscope
        } else {
            throw MeasureError(path + ": '" + t + "' before $enddefinitions");
        }
    }
    if (!defined) throw MeasureError(path + ": no $enddefinitions");
    if (vcd.timescale <= 0) throw MeasureError(path + ": no $timescale");
    if (names_of.empty()) throw MeasureError(path + ": no wires declared");
    // Value changes.
    double now = 0;
    for (; i < toks.size(); ++i) {
        const std::string& t = toks[i];
        if (t == "$dumpvars" || t == "$dumpall" || t == "$dumpon" || t == "$dumpoff" || t == "$end") continue;
        if (t == "$comment") { i = section_end(i + 1); continue; }
        if (t[0] == '#') {
            const std::string digits = t.substr(1);
            if (digits.empty() || digits.find_first_not_of("0123456789") != std::string::npos)
                throw MeasureError(path + ": garbled time '" + t + "'");
            const double tn = std::strtod(digits.c_str(), nullptr) * vcd.timescale;
            if (tn < now) throw MeasureError(path + ": time goes back at '" + t + "'");
            now = tn;
            continue;
        }
        int v;
        switch (t[0]) {
            case '0': v = 0; break;
            case '1': v = 1; break;
            case 'x': case 'X': case 'z': case 'Z': v = -1; break;
            default: throw MeasureError(path + ": unreadable value change '" + t + "'");
        }
        const std::string id = t.substr(1);
        auto it = names_of.find(id);
        if (id.empty() || it == names_of.end()) throw MeasureError(path + ": value change for undeclared id '" + t + "'");
        for (const auto& name : it->second) vcd.changes[name].emplace_back(now, v);
    }
    return vcd;
}

ShortCounts short_counts(const Vcd& vcd, const std::string& clk, const std::string& valid,
                         const std::vector<std::string>& bits, double from, int expected) {
    if (bits.empty()) throw MeasureError("no count bits given");
    for (const auto& b : bits) vcd.wire(b);   // each must exist
    vcd.wire(valid);
    ShortCounts s{0, 0, 0, 0};
    int prev = -1, edges = 0;
    bool have = false;
    for (const auto& [t, v] : vcd.wire(clk)) {
        const bool rising = v == 1 && prev == 0;
        prev = v;
        if (!rising || t <= from) continue;
        ++edges;
        const int ok = vcd.before(valid, t);
        if (ok < 0) throw MeasureError(vcd.path + ": valid bit unknown at the clock edge at t = " + num(t) + " s");
        if (ok == 0) continue;
        int count = 0;
        for (const auto& b : bits) {
            const int x = vcd.before(b, t);
            if (x < 0) throw MeasureError(vcd.path + ": count bit " + b + " unknown at t = " + num(t) + " s");
            count = 2 * count + x;
        }
        const int error = count - expected;
        if (!have || std::abs(error) > std::abs(s.worst_error)) s.worst_error = error;
        if (have && count != s.last) ++s.changes;
        s.last = count;
        have = true;
        ++s.reads;
    }
    if (edges == 0) throw MeasureError(vcd.path + ": no rising edge of " + clk + " after t = " + num(from) + " s");
    if (!have) throw MeasureError(vcd.path + ": no valid count after t = " + num(from) + " s");
    return s;
}

FirstCycles first_cycles(const std::vector<double>& ref, const std::vector<double>& fb,
                         const std::vector<double>& tank, const Signal& vd, double from,
                         size_t cycles, int n, double kv, double guard, double settle,
                         double window, double min_error) {
    if (cycles < 1) throw MeasureError("--cycles must be at least 1");
    if (!(kv != 0)) throw MeasureError("--kv must be nonzero (its sign is the oscillator's)");
    if (!(guard >= 0)) throw MeasureError("--guard must be >= 0");
    if (!(settle >= 0)) throw MeasureError("--settle must be >= 0");
    if (!(window > 0)) throw MeasureError("--window must be > 0");
    std::vector<double> r;
    for (double t : ref)
        if (t > from) r.push_back(t);
    if (r.size() < cycles + 1)
        throw MeasureError("only " + std::to_string(r.size()) + " ref edges after t = " + num(from) +
                           " s; need " + std::to_string(cycles + 1));
    const auto pairs = pair_edges(r, fb, vd.t.front(), vd.t.back());
    if (pairs.size() < cycles + 1)
        throw MeasureError("only " + std::to_string(pairs.size()) + " ref edges paired with fb edges; need " +
                           std::to_string(cycles + 1));
    for (size_t k = 0; k <= cycles; ++k)
        if (pairs[k].t_ref != r[k])
            throw MeasureError("the ref edge at t = " + num(r[k]) + " s has no fb edge in the record");
    const double sign_kv = kv > 0 ? 1 : -1;
    FirstCycles c{};
    c.least_correction = INFINITY;
    c.correction_ok = true;
    std::vector<double> f, s, p;   // feedback edges; vd before and after each pulse
    for (size_t k = 0; k <= cycles; ++k) {
        f.push_back(pairs[k].t_ref + pairs[k].e);
        s.push_back(std::min(pairs[k].t_ref, f.back()) - guard);
        p.push_back(std::max(pairs[k].t_ref, f.back()) + settle);
    }
    for (size_t k = 0; k < cycles; ++k)
        if (!(p[k] + window < s[k + 1] - window))
            throw MeasureError("cycle " + std::to_string(k + 1) +
                               ": the windows after its pulse and before the next one's overlap");
    if (tank.empty() || tank.front() >= f.front() || tank.back() < f.back())
        throw MeasureError("the tank's crossings do not cover the " + std::to_string(cycles) + " feedback cycles");
    bool have = false;
    for (size_t k = 0; k < cycles; ++k) {
        int count = 0;
        for (double t : tank)
            if (t >= f[k] && t < f[k + 1]) ++count;
        c.counts.push_back(count);
        if (!have || std::abs(count - n) > std::abs(c.count_error)) c.count_error = count - n;
        have = true;
        const double e = pairs[k].e;
        if (std::fabs(e) < min_error)
            throw MeasureError("cycle " + std::to_string(k + 1) + ": phase error " + num(e) + " s is below " +
                               num(min_error) + " s, no sign to judge its correction by");
        const double dvd = mean_whole_cycles(vd, tank, p[k], p[k] + window) -
                           mean_whole_cycles(vd, tank, s[k] - window, s[k]);
        c.e.push_back(e);
        c.dvd.push_back(dvd);
        const double towards = dvd * (e > 0 ? 1 : -1) * sign_kv;
        c.least_correction = std::min(c.least_correction, towards);
        if (!(towards > 0)) c.correction_ok = false;
    }
    return c;
}

double mean_whole_cycles(const Signal& x, const std::vector<double>& tank, double from, double to) {
    std::vector<double> c = within(tank, from, to);
    if (c.size() % 2 == 0 && !c.empty()) c.pop_back();   // an odd count of crossings: even cycles
    if (c.size() < 3)
        throw MeasureError("fewer than two whole tank cycles between t = " + num(from) + " s and " + num(to) + " s");
    return time_mean(x, c.front(), c.back());
}
