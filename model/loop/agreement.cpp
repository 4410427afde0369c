// agreement: the edge-by-edge comparison and the dump files.
#include "loop/agreement.hpp"
#include "measure_error.hpp"
#include "wrdata.hpp"

#include <cmath>
#include <fstream>
#include <iomanip>

namespace {

const double kPs = 1e12;

// The mean spacing of the reference edges; every spacing within 1 % of it.
double period_of(const std::vector<PhasePair>& s, const std::string& name) {
    const double T = (s.back().t_ref - s.front().t_ref) / static_cast<double>(s.size() - 1);
    if (!(T > 0)) throw MeasureError(name + ": reference edges do not advance");
    for (size_t k = 1; k < s.size(); ++k)
        if (std::fabs(s[k].t_ref - s[k - 1].t_ref - T) > 0.01 * T)
            throw MeasureError(name + ": reference edge " + std::to_string(k) + " is not one period after the one before");
    return T;
}

}  // namespace

Agreement agreement(const std::vector<PhasePair>& loop, const std::vector<PhasePair>& model) {
    if (loop.size() < 2) throw MeasureError("the transistor loop's sequence has fewer than two edges");
    if (model.size() < loop.size())
        throw MeasureError("the model's sequence has " + std::to_string(model.size()) + " edges, fewer than the loop's " +
                           std::to_string(loop.size()));
    const double T_loop = period_of(loop, "transistor loop"), T_model = period_of(model, "model");
    if (std::fabs(T_loop - T_model) > 0.01 * T_loop)
        throw MeasureError("the two sequences' reference periods differ (" + num(T_loop) + " and " + num(T_model) + " s)");
    Agreement a{};
    a.step = loop.front().e;
    if (!(std::fabs(a.step) > 0)) throw MeasureError("the transistor loop's first phase error is zero: no step");
    a.edges = loop.size();
    for (size_t k = 0; k < loop.size(); ++k) {
        const double d = model[k].e - loop[k].e;
        if (std::fabs(d) > std::fabs(a.worst_diff)) {
            a.worst_diff = d;
            a.worst_edge = k;
        }
    }
    a.error_pct = 100 * a.worst_diff / std::fabs(a.step);
    return a;
}

std::vector<PhasePair> read_phase_dump(const std::string& path) {
    const Table t = read_table(path);
    const auto& tr = t.column("t_ref_s");
    const auto& e = t.column("e_ps");
    std::vector<PhasePair> out;
    for (size_t k = 0; k < t.rows(); ++k) out.push_back({tr[k], e[k] / kPs});
    return out;
}

void write_phase_dump(const std::string& path, const std::vector<PhasePair>& pairs) {
    std::ofstream d(path);
    d << "t_ref_s e_ps\n" << std::setprecision(12);
    for (const auto& p : pairs) d << p.t_ref << " " << p.e * kPs << "\n";
    if (!d) throw MeasureError(path + ": cannot write");
}
