// loop_cases: writers of parameter files and tuning tables.
#include "loop_cases.hpp"
#include "../check.hpp"
#include "../signals.hpp"

#include <fstream>
#include <iomanip>
#include <sstream>

std::string params_text(const LoopParams& p) {
    std::ostringstream s;
    s << std::setprecision(17) << "fref_hz = " << p.fref << "\nn = " << p.N << "\nicp_a = " << p.Icp
      << "\nupdn_mismatch = " << p.mismatch << "\noverlap_s = " << p.overlap << "\nr_ohm = " << p.R
      << "\nc1_f = " << p.C1 << "\nc2h_f = " << p.C2h << "\nvdmax_v = " << p.vdmax << "\n";
    return s.str();
}

std::string write_params(const std::string& name, const LoopParams& p) {
    const std::string path = work_path(name);
    write_text(path, params_text(p));
    return path;
}

std::string write_linear_table(const std::string& name, double f3, double step, double kv,
                               const std::vector<double>& vd, int first_band, int last_band) {
    std::ostringstream s;
    s << "band\tvd\tvcm\tf_hz\n" << std::setprecision(17);
    for (int b = first_band; b <= last_band; ++b)
        for (double v : vd) s << b << "\t" << v << "\t0.6\t" << f3 + (3 - b) * step + kv * v << "\n";
    const std::string path = work_path(name);
    write_text(path, s.str());
    return path;
}

std::string write_shaped_table(const std::string& name, const std::vector<double>& vd,
                               const std::vector<double>& f_band3, double step) {
    std::ostringstream s;
    s << "band\tvd\tvcm\tf_hz\n" << std::setprecision(17);
    for (int b = 0; b <= 7; ++b)
        for (size_t i = 0; i < vd.size(); ++i) s << b << "\t" << vd[i] << "\t0.6\t" << f_band3[i] + (3 - b) * step << "\n";
    const std::string path = work_path(name);
    write_text(path, s.str());
    return path;
}

LoopParams tt_params() {
    LoopParams p{};
    p.fref = 250e6;
    p.N = 30;
    p.Icp = 22.4e-6;
    p.mismatch = 0;
    p.overlap = 150e-12;
    p.R = 38e3;
    p.C1 = 18e-12;
    p.C2h = 0.6e-12;
    p.vdmax = 0.7;
    return p;
}
