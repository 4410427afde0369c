// spread: reader of the parameter spread and its equations (spread.hpp).
#include "logic_bench/spread.hpp"
#include "args.hpp"
#include "measure_error.hpp"

#include <fstream>
#include <set>
#include <sstream>

std::vector<SpreadSet> read_spread(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError(path + ": cannot open file");
    std::vector<SpreadSet> sets;
    std::set<std::string> names;
    bool header = false;
    std::string line;
    for (int line_no = 1; std::getline(in, line); ++line_no) {
        std::istringstream words(line.substr(0, line.find('#')));
        std::vector<std::string> w;
        for (std::string x; words >> x;) w.push_back(x);
        if (w.empty()) continue;
        const std::string where = path + ":" + std::to_string(line_no) + ": ";
        if (!header) {
            if (w != std::vector<std::string>{"name", "icp_r", "r", "c", "kv", "f"})
                throw MeasureError(where + "the header must be `name icp_r r c kv f`");
            header = true;
            continue;
        }
        if (w.size() != 6) throw MeasureError(where + "a set needs six fields, has " + std::to_string(w.size()));
        SpreadSet s;
        s.name = w[0];
        if (!names.insert(s.name).second) throw MeasureError(where + "set " + s.name + " given twice");
        double* slot[] = {&s.icp_r, &s.r, &s.c, &s.kv, &s.f};
        const char* label[] = {"icp_r", "r", "c", "kv", "f"};
        for (int i = 0; i < 5; ++i) {
            try {
                *slot[i] = parse_number(label[i], w[i + 1]);
            } catch (const MeasureError& e) {
                throw MeasureError(where + e.what());
            }
            if (!(*slot[i] > 0.5 && *slot[i] < 2))
                throw MeasureError(where + label[i] + " must be a factor between 0.5 and 2 (is " + w[i + 1] + ")");
        }
        sets.push_back(s);
    }
    if (!header) throw MeasureError(path + ": no header line");
    if (sets.empty()) throw MeasureError(path + ": no set");
    return sets;
}

LoopParams spread_params(const LoopParams& p, const SpreadSet& s) {
    LoopParams q = p;
    q.R = p.R * s.r;
    q.Icp = p.Icp * s.icp_r / s.r;
    q.C1 = p.C1 * s.c;
    q.C2h = p.C2h * s.c;
    check_params(q);
    return q;
}

Tuning scaled_tuning(const Tuning& t, double kv, double k) {
    if (!(kv > 0 && k > 0)) throw MeasureError("scaled_tuning: factors must be > 0");
    Tuning out = t;
    for (auto& [b, curve] : out.band) {
        const double f0 = t.curve(b).at(0);
        for (auto& f : curve.f) f = k * (f0 + kv * (f - f0));
    }
    return out;
}
