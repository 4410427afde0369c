// params: reader of the loop's parameter file.
#include "loop/params.hpp"
#include "args.hpp"
#include "measure_error.hpp"

#include <cmath>
#include <fstream>
#include <map>

namespace {

std::string trim(const std::string& s) {
    const auto a = s.find_first_not_of(" \t\r");
    if (a == std::string::npos) return "";
    return s.substr(a, s.find_last_not_of(" \t\r") - a + 1);
}

}  // namespace

void check_params(const LoopParams& p) {
    auto positive = [](const char* name, double v) {
        if (!(v > 0)) throw MeasureError(std::string(name) + " must be > 0 (is " + num(v) + ")");
    };
    positive("fref_hz", p.fref);
    positive("icp_a", p.Icp);
    positive("r_ohm", p.R);
    positive("c1_f", p.C1);
    positive("c2h_f", p.C2h);
    positive("vdmax_v", p.vdmax);
    if (!(p.N >= 2 && p.N == std::floor(p.N) && p.N < 1e6))
        throw MeasureError("n must be a whole number >= 2 (is " + num(p.N) + ")");
    if (!(p.overlap >= 0 && p.overlap < 0.5 / p.fref))
        throw MeasureError("overlap_s must lie in [0, half a reference period) (is " + num(p.overlap) + ")");
    if (!(std::fabs(p.mismatch) < 2))
        throw MeasureError("updn_mismatch is a fraction, |updn_mismatch| < 2 (is " + num(p.mismatch) + ")");
}

LoopParams read_params(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError(path + ": cannot open file");
    LoopParams p{};
    const std::map<std::string, double*> slot = {
        {"fref_hz", &p.fref}, {"n", &p.N},     {"icp_a", &p.Icp}, {"updn_mismatch", &p.mismatch},
        {"overlap_s", &p.overlap}, {"r_ohm", &p.R}, {"c1_f", &p.C1}, {"c2h_f", &p.C2h},
        {"vdmax_v", &p.vdmax}};
    std::map<std::string, bool> seen;
    std::string line;
    for (int line_no = 1; std::getline(in, line); ++line_no) {
        const std::string text = trim(line.substr(0, line.find('#')));
        if (text.empty()) continue;
        const std::string where = path + ":" + std::to_string(line_no) + ": ";
        const auto eq = text.find('=');
        if (eq == std::string::npos) throw MeasureError(where + "not a `name = value` line: '" + text + "'");
        const std::string name = trim(text.substr(0, eq));
        const std::string value = trim(text.substr(eq + 1));
        if (!slot.count(name)) throw MeasureError(where + "unknown parameter '" + name + "'");
        if (seen[name]) throw MeasureError(where + name + " given twice");
        try {
            *slot.at(name) = parse_number(name, value);
        } catch (const MeasureError& e) {
            throw MeasureError(where + e.what());
        }
        seen[name] = true;
    }
    for (const auto& [name, ptr] : slot)
        if (!seen[name]) throw MeasureError(path + ": missing parameter " + name);
    check_params(p);
    return p;
}
